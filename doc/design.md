# rotor-trim design

rotor-trim builds a MOS-only current-controlled conveyor transconductance amplifier
(CCCTA) on sky130A for a current-sensor front end. The block follows Section 3 of
"Simple BiCMOS CCCTA Design and Resistorless Analog Function Realization" and the block
definition of Section 2 of "New Modern Circuit Block CCTA and Some Its Applications". The
x-stage and transconductor topology is not chosen yet. This page describes the parts that
are built, which today are the two trim mirror arrays.

## Terminals of the block

Every port current is counted flowing into its terminal.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| REF | input | the signal reference; every terminal voltage is taken from it |
| IBIAS | input | reference current, which you source into the pin |
| Y | input | high-impedance voltage input |
| X | inout | low-impedance current input, vx = vy + Rx ix |
| Z | output | iz = +ix |
| OP, ON | output | io+ = +gm vz, io- = -gm vz |
| TA0..TA4, TB0..TB4 | input | trim codes of IA and IB, static CMOS levels |

IBIAS sinks the reference current into an nfet diode, so you connect a current source from
the supply to the pin and the pin current is positive. The IB array takes its reference
from that diode through an nfet mirror. The supply current of the block is the current
drawn from VDD plus the IBIAS current, so the reference is counted exactly once.

Code 0 gives the least current and code 31 the most, in both arrays.

## Trim arrays

Each array is a binary-weighted mirror with a diode-connected reference group, a base
segment that is always on, and 2^k units switched by bit k. A unit is a mirror device in
series with a switch device on one diffusion, so every unit sees the same mirror VDS and
the reference stack has a switch too. The reference stack is diode-connected across both
devices (the mirror gate is tied to the switch drain).

| cell | units | IBIAS | IOUT | switch gate of bit k |
|---|---|---|---|---|
| trim_ia_bN | nfet_01v8, sources on VSS | sinks the reference (you source it into the pin) | sinks the output current | Bk |
| trim_ib_bN | pfet_01v8 in an n-well, sources on VDD | sources the reference (you pull it out of the pin) | sources the output current | Bk through an inverter |

The pfet array has one inverter per bit, because a pfet switch is on with its gate low. A
high level on Bk therefore turns bit k's units on in both arrays, so a higher code always
gives more current.

| quantity | value |
|---|---|
| sizes | 1 to 5 bits of each polarity |
| reference group | 4 units |
| base segment | 2^N units, so code 0 to code 2^N - 1 spans about 2:1 |
| output at code c | (2^N + c) units of current, each IBIAS / 4 |
| mirror device | W 1 um, L 2 um |
| switch device | W 1 um, L 0.15 um |
| inverter | nfet W 0.42 um, pfet W 0.84 um, L 0.15 um |

The unit sizes and the reference count are read from specs/cccta.toml, and the sizing
module will set them once it exists. The reference and base counts must be even, because
only bit 0 can take the centre slot of the placement.

A short ngspice run of both 3-bit schematics at tt and 27 C, with IBIAS at 4 uA and IOUT
held at 0.9 V, gives a rising output at every code step (`pytest -s
tests/test_array_direction.py`, commit 0d3caf5, 2026-12-24). The nfet array
delivers 8.13 uA at code 0 and 15.24 uA at code 7, the pfet array 7.99 uA and 14.99 uA.

## Placement

The units are placed on a grid with an odd number of rows and columns. Bit 0 takes the
centre slot, and every other group (the reference, the base segment and bits 1 to N-1)
takes slots in pairs that are point-symmetric about the centre, so each group's centroid
lies on the array centre. The pairs are handed out from the centre outwards with every
group spread over the whole radius. Slots that no unit needs are filled with dummies at
the outermost pairs, and every row has a dummy at each end. A dummy is a unit whose
terminals are all on the rail (VSS for nfet units, VDD for pfet units).

| cell | rows | slots a row (with the end dummies) | dummies |
|---|---|---|---|
| trim_ia_b1, trim_ib_b1 | 3 | 5 | 8 |
| trim_ia_b2, trim_ib_b2 | 3 | 7 | 10 |
| trim_ia_b3, trim_ib_b3 | 5 | 7 | 16 |
| trim_ia_b4, trim_ib_b4 | 5 | 9 | 10 |
| trim_ia_b5, trim_ib_b5 | 7 | 13 | 24 |

The number of rows is chosen for a near-square array at the drawn slot of 2.2 um by
4.0 um, with few fill dummies.

The netlist and the layout are both written from this placement by `rotor-trim compile`.

## Layout

The layout is drawn with klayout.db from the same placement, with rule values taken from
the PDK's KLayout and Magic decks (src/rotor_trim/layout/rules.py names each rule). Every
slot is 2.2 um wide and 4.0 um tall, and every unit is drawn the same way, so the units
match. A unit is one vertical diffusion stripe crossed by the mirror gate and the switch
gate. The mirror gate is contacted on the left, the switch gate on the right, and the node
between them is left uncontacted except in dummies, where it is tied to the rail.

Each row has horizontal met2 tracks for IOUT, IBIAS, every bit net and the always-on
level, and met1 stubs drop from each unit's contacts to its tracks. Vertical met3 straps
at the side of the array join the rows, and every port is a met3 pin at the top edge. The
nfet arrays sit in a p-tap ring on VSS. The pfet arrays sit in an n-well with an n-tap
ring on VDD, and their bit inverters are placed outside that ring in a strip with their
own n-well, n-tap and p-tap. The LEF is a CLASS BLOCK macro with one met3 pin a port and
an obstruction over all other metal.

| cell | area (um2) | cell | area (um2) |
|---|---|---|---|
| trim_ia_b1 | 237.6 | trim_ib_b1 | 314.3 |
| trim_ia_b2 | 313.1 | trim_ib_b2 | 422.6 |
| trim_ia_b3 | 494.5 | trim_ib_b3 | 616.8 |
| trim_ia_b4 | 610.2 | trim_ib_b4 | 771.9 |
| trim_ia_b5 | 1114.8 | trim_ib_b5 | 1348.9 |

The areas are the figures of `signoff run signoff/cccta.toml` (commit 583f15f,
2026-12-24), where all ten arrays pass DRC, LVS, parasitic extraction and the LEF check.
`make test` also runs `python -m rotor_trim.layout_check`, which confirms a closed tap
ring of the right kind around the units and a dummy at each row end, since extraction
sees neither.

After extraction with resistance and capacitance, the 3-bit arrays give the same code
sweep as their schematics to within 1 nA (`python3 doc/studies/extracted_codes.py`,
commit 583f15f, 2026-12-24): 8.127 uA to 15.238 uA for trim_ia_b3 and 7.994 uA to
14.988 uA for trim_ib_b3 in steps of about 1 uA.
