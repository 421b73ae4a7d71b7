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

| quantity | trim_ia_bN | trim_ib_bN |
|---|---|---|
| reference group | 4 units | 4 units |
| base segment | 2^N units | 0.625 x 2^N units, rounded to an even count |
| output at code c | (base + c) units, each IBIAS / 4 | (base + c) units, each IBIAS / 4 |
| mirror device | W 1 um, L 4 um | W 1 um, L 2 um |
| switch device | W 1 um, L 0.15 um | W 1 um, L 0.15 um |
| inverter | none | nfet W 0.42 um, pfet W 0.84 um, L 0.15 um |

The base segment sets the span of the trim, which is the current at the highest code over
the current at code 0.

| bits | trim_ia base | trim_ia span | trim_ib base | trim_ib span |
|---|---|---|---|---|
| 1 | 2 | 1.500 | 2 | 1.500 |
| 2 | 4 | 1.750 | 2 | 2.500 |
| 3 | 8 | 1.875 | 6 | 2.167 |
| 4 | 16 | 1.938 | 10 | 2.500 |
| 5 | 32 | 1.969 | 20 | 2.550 |

The IB array has the shorter base because the IB that holds gm spans 1.827x over the five
corners of the specification (see the study "IB over the process and temperature
crossings"). With a base of 32 units, codes 3 to 28 would span only 1.714x. With 20 units
they span 2.087x and the whole code range 2.550x, at the cost of a coarser LSB (4.3 % of IB
at code 3). The sizing module will derive both bases from the gm/ID tables once it exists.
The 1- and 2-bit arrays span less than IA needs (1.53x over the corners), so they are
compiled and signed off as sizes of the array, not as the block's trims.

The nfet unit is 4 um long because a 2 um unit, at 1 uA on W/L 0.5, gave a worst DNL of
0.525 LSB at tt and -40 C over 40 mismatch samples, above the 0.5 LSB stretch row. The
pfet unit stays at 2 um.

The unit sizes, the reference count and the base fraction are read from specs/cccta.toml.
The reference and base counts must be even, because only bit 0 can take the centre slot of
the placement.

A short ngspice run of both 3-bit schematics at tt and 27 C, with IBIAS at 4 uA and IOUT
held at 0.9 V, gives a rising output at every code step (`pytest -s
tests/test_array_direction.py`, commit 183e758, 2026-12-24). The nfet array delivers
8.045 uA at code 0 (8 units) and 15.085 uA at code 7, the pfet array 5.995 uA (6 units)
and 12.989 uA.

### Mismatch

Both 5-bit arrays were swept over every code in 40 mismatch samples (section tt_mm of the
models, seeds 1 to 40, IBIAS 4 uA for trim_ia_b5 and 16 uA for trim_ib_b5, IOUT at 0.9 V).
A step is the signed current change between neighbouring codes over the magnitude of the
mean step, so an array that works backwards would read negative.

| array | temp | code 16 (uA) | least step (LSB) | worst DNL (LSB) | sigma of the 15 to 16 step (LSB) |
|---|---|---|---|---|---|
| trim_ia_b5 | 27 C | 48.21 | 0.754 | 0.246 | 0.099 |
| trim_ib_b5 | 27 C | 143.96 | 0.753 | 0.247 | 0.103 |
| trim_ia_b5 | -40 C | 48.17 | 0.722 | 0.278 | 0.112 |
| trim_ib_b5 | -40 C | 143.99 | 0.723 | 0.277 | 0.115 |

Both arrays keep the 0.25 LSB least step and the 0.5 LSB DNL of the specification with
margin. The table was made by `python3 doc/studies/trim_mismatch.py --jobs 6` at commit
183e758 on 2026-12-24. The sign-off's own dac bench, which is not built yet, will measure the
rows.

## Placement

The units are placed on a grid with an odd number of rows and columns. Bit 0 takes the
centre slot, and every other group (the reference, the base segment and bits 1 to N-1)
takes slots in pairs that are point-symmetric about the centre, so each group's centroid
lies exactly on the array centre. The pairs are handed out from the centre outwards with
every group spread over the whole radius. Slots that no unit needs are filled with dummies
at the outermost pairs. A full row of dummies lies above and below the unit rows, and every
row has a dummy at each end, so every unit sees a neighbour at the same pitch on all four
sides. A dummy is a unit whose terminals are all on the rail (VSS for nfet units, VDD for
pfet units).

| cell | units | rows (with the dummy rows) | slots a row (with the end dummies) | dummies |
|---|---|---|---|---|
| trim_ia_b1 | 7 | 3 | 9 | 20 |
| trim_ia_b2 | 11 | 5 | 7 | 24 |
| trim_ia_b3 | 19 | 5 | 9 | 26 |
| trim_ia_b4 | 35 | 7 | 9 | 28 |
| trim_ia_b5 | 67 | 9 | 13 | 50 |
| trim_ib_b1 | 7 | 3 | 9 | 20 |
| trim_ib_b2 | 9 | 5 | 5 | 16 |
| trim_ib_b3 | 17 | 5 | 9 | 28 |
| trim_ib_b4 | 29 | 5 | 13 | 36 |
| trim_ib_b5 | 55 | 7 | 13 | 36 |

The grid is chosen for a near-square array with few fill dummies, counting the dummy rows
and columns and taking the drawn slot as 1.8 times as tall as it is wide. No grid is more
than four times as long as it is wide in these terms.

The grid must also keep every diffusion within 15 um of the tap ring (rule LU.2 of the
kit's Magic deck), which bounds the array in one direction at least. The layout package
works out the most slots across and down from the slot pitch and the ring's position, and
the placement takes only grids that are narrow enough either way. With the default sizes
this is 13 slots across for both arrays, or 5 rows (nfet) or 7 rows (pfet). trim_ia_b5 uses
all 13 columns and keeps 0.23 um of margin. A specification for which no grid is within
reach is refused before any file is written.

The netlist and the layout are both written from this placement by `rotor-trim compile`.

## Layout

The layout is drawn with klayout.db from the same placement, with rule values taken from
the PDK's KLayout and Magic decks (src/rotor_trim/layout/rules.py names each rule). Every
slot is 2.2 um wide and 5.4 um (nfet) or 4.0 um (pfet) tall, and every unit is drawn the
same way, so the units match. A unit is one vertical diffusion stripe crossed by the mirror
gate and the switch gate. The mirror gate is contacted on the left, the switch gate on the
right, and the node between them is left uncontacted except in dummies, where it is tied
to the rail. When both gates are short, the gate contacts of neighbouring units would come
closer than npc.2, so the slot is widened until their npc openings keep that spacing (2.28
um with two 0.15 um gates).

Each row, the dummy rows included, has horizontal met2 tracks for IOUT, IBIAS, every bit
net and the always-on level, and met1 stubs drop from each unit's contacts to its tracks.
Vertical met3 straps at the side of the array join the rows, and every port is a met3 pin
at the top edge. The nfet arrays sit in a p-tap ring on VSS. The pfet arrays sit in an
n-well with an n-tap ring on VDD, and a p-tap guard ring on VSS surrounds that well at the
spacing of difftap.11. The guard ring is tied to the VSS track of every row at its right
side. The bit inverters of a pfet array are placed above both rings in a strip with their
own n-well, n-tap and p-tap. The LEF is a CLASS BLOCK macro with one met3 pin a port and an
obstruction over all other metal.

| cell | area (um2) | cell | area (um2) |
|---|---|---|---|
| trim_ia_b1 | 473.1 | trim_ib_b1 | 518.0 |
| trim_ia_b2 | 626.1 | trim_ib_b2 | 494.7 |
| trim_ia_b3 | 777.0 | trim_ib_b3 | 778.4 |
| trim_ia_b4 | 1082.4 | trim_ib_b4 | 1070.1 |
| trim_ia_b5 | 1855.5 | trim_ib_b5 | 1397.0 |

The areas are the figures of `signoff run signoff/cccta.toml` (`make test` at commit
e7cd5bd, 2026-12-24), where all ten arrays pass DRC, LVS, parasitic extraction and the LEF
check. The dummy rows and the guard ring make the arrays 18 to 65 % larger than the first
drawing.

Extraction sees neither the placement nor the dummies, so `make test` also runs
`python -m rotor_trim.layout_check` on every built GDS. It reads the drawing alone and
fails an array unless:

- every diffusion island inside the inner ring is a complete two-gate stack, either a dummy
  with every terminal on the ring's net or a unit with every terminal on its own net, and
  the middle node of a unit is not contacted;
- every unit and dummy is drawn alike, and no net carries two port labels;
- the islands fill every slot of an evenly spaced grid, every row begins and ends with a
  dummy, and the top and bottom rows are all dummies;
- the units, grouped by the nets of their drain and switch gate, have every group's
  centroid within one 5 nm grid step of the array centre on each axis;
- the inner ring is a closed tap ring of the right kind on the rail, and in a pfet array a
  closed p-tap ring on VSS that touches no n-well surrounds the units' well.

After extraction with resistance and capacitance, the 3-bit arrays give the same code
sweep as their schematics to within 3 nA (`python3 doc/studies/extracted_codes.py`,
commit e7cd5bd, 2026-12-24): 8.047 uA to 15.088 uA for trim_ia_b3 and 5.995 uA to
12.989 uA for trim_ib_b3 in steps of about 1 uA.
