# rotor-trim design

rotor-trim builds a MOS-only current-controlled conveyor transconductance amplifier
(CCCTA) on sky130A for a current-sensor front end. The block follows Section 3 of
"Simple BiCMOS CCCTA Design and Resistorless Analog Function Realization" and the block
definition of Section 2 of "New Modern Circuit Block CCTA and Some Its Applications". The
x-stage and transconductor topology is not chosen yet. This page describes the parts that
are built, which today are the two trim mirror arrays and the device tables that the
sizing will read.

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

## Device tables

The sizing reads gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff and at -40, 27
and 125 C, which `make gmid` builds from the kit's models ("gm/ID tables of nfet_01v8 and
pfet_01v8"). Their gm, gds, gmb and cgg are taken at the terminals, outside the kit's
diffusion resistance, and their gate capacitance includes the overlaps. A second ngspice
simulation of single devices (an operating point and an AC analysis at 1 MHz) agrees with
the tables within 0.01 % for the drain current, gm/ID, gm/gds and cgg at four grid points,
two per device, and within 1 % for the current and gm/ID between grid points in
saturation (`pytest tests/test_gmid.py -k "second_simulation or between"` at commit
38b711c on 2026-12-24). The model's own gm, taken inside the diffusion resistance, is
4.2 % high at the nfet point at L = 0.15 um and VGS = 1.2 V.

The headroom that a topology must fit is set by the thresholds at tt -40 C. At L = 1 um,
VDS = 0.9 V and gm/ID 13, the nfet needs VGS = 0.771 V there against 0.712 V at tt 27 C,
and the pfet needs VSG = 1.233 V against 1.098 V. The full table at tt -40 C, ss 27 C and
tt 125 C is in "Headroom of nfet_01v8 and pfet_01v8". At tt 125 C an nfet that carries
1 nA/um or more stays at or below gm/ID 19.4 to 20.3 for L of 0.5 to 2 um, so an inversion
level near 20 that is chosen at 27 C can't be held at the hot corner. These figures are
lookups in the tables at commit 38b711c on 2026-12-24.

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
| trim_ib_b5 | 27 C | 143.72 | 0.788 | 0.213 | 0.102 |
| trim_ia_b5 | -40 C | 48.17 | 0.722 | 0.278 | 0.112 |
| trim_ib_b5 | -40 C | 143.71 | 0.761 | 0.239 | 0.115 |

Both arrays keep the 0.25 LSB least step and the 0.5 LSB DNL of the specification with
margin. The table was made by `python3 doc/studies/trim_mismatch.py --jobs 4` at commit
e7cd5bd on 2026-12-24, after the dummy rows were added. The study sees only the netlists,
so it cannot show the edge effect that the dummy rows remove. The trim_ib_b5 figures differ
from those of the first drawing (a least step of 0.753 LSB at 27 C and 0.723 LSB at -40 C),
because the deck now holds 52 more dummy devices of trim_ia_b5 ahead of them, each with
its own mismatch draw, so every seed gives trim_ib_b5 other values. The trim_ia_b5 figures,
whose units come before its dummies in the deck, did not change. The sign-off's own dac
bench, which is not built yet, will measure the rows.

### Pin voltages and output compliance

The block must leave each array enough voltage at its pins. The table gives V(IBIAS) and
the output compliance of both 5-bit arrays, with 4 uA sourced into the IBIAS pin of
trim_ia_b5 and 16 uA pulled out of that of trim_ib_b5. The compliance is the range of
V(IOUT) that contains 0.9 V and over which the code-31 current stays within 1 % of its
value at 0.9 V. At every point the IA output holds 1 % up to VDD and the IB output down to
VSS, so only the other edge is given. V(IBIAS) is the same at code 0 and code 31 to the
digit shown.

| corner | trim_ia_b5 V(IBIAS) (V) | trim_ia_b5 least V(IOUT) (V) | trim_ia_b5 at 0.3 V | trim_ib_b5 V(IBIAS) (V) | trim_ib_b5 greatest V(IOUT) (V) | trim_ib_b5 at 1.4 V |
|---|---|---|---|---|---|---|
| tt 27 C | 0.741 | 0.631 | -3.1 % | 0.351 | 1.225 | -5.7 % |
| ss 27 C | 0.764 | 0.626 | -3.1 % | 0.326 | 1.220 | -6.5 % |
| ff 27 C | 0.718 | 0.633 | -3.0 % | 0.374 | 1.230 | -5.1 % |
| tt -40 C | 0.767 | 0.653 | -3.1 % | 0.302 | 1.280 | -3.3 % |
| tt 125 C | 0.708 | 0.611 | -3.4 % | 0.436 | 1.170 | -9.8 % |
| ss -40 C | 0.790 | 0.638 | -3.1 % | 0.279 | 1.279 | -3.7 % |
| ss 125 C | 0.733 | 0.611 | -3.5 % | 0.410 | 1.159 | -10.9 % |
| ff -40 C | 0.745 | 0.660 | -3.1 % | 0.324 | 1.280 | -3.1 % |
| ff 125 C | 0.684 | 0.610 | -3.3 % | 0.461 | 1.180 | -8.8 % |

The last four rows are the process and temperature crossings. At 0.9 V the arrays deliver
63.22 to 63.45 uA (63 units) and 203.30 to 203.72 uA (51 units).

You must hold the IA output at 0.66 V or more to keep code 31 within 1 % (0.653 V over the
five corners, 0.660 V at ff and -40 C). Below this edge the current is lost through the
output conductance of the nfet mirror, not because the mirror leaves saturation. At tt and
27 C its saturation voltage is 0.18 V while id/gds is 27.6 V, so the current changes by
about 3.6 % per volt, and at 0.3 V it is 3.0 to 3.5 % low. Above 0.9 V the current rises
by 0.29 to 0.67 % up to VDD.

You must hold the IB output at 1.159 V or less (1.170 V over the five corners). The edge
falls with temperature, from 1.28 V at -40 C to 1.16 to 1.18 V at 125 C, and at 1.4 V the
current is 3.1 to 10.9 % low. At tt and 27 C each pfet output unit drops 0.116 V across its
switch at 0.9 V, and its mirror's saturation voltage is 0.431 V.

The source that feeds the block's IBIAS pin must work with the pin at 0.79 V, the highest
V(IBIAS) of trim_ia_b5. The nfet mirror inside the block that pulls the reference out of
trim_ib_b5 has its drain at that array's V(IBIAS), which falls to 0.279 V at ss and -40 C,
so that mirror must stay in saturation with 0.279 V across it.

The figures were made by `python3 doc/studies/trim_pins.py` (ngspice 45, sky130A combined
models, IOUT swept in 2 mV steps) at commit e7cd5bd on 2026-12-24. At tt and 27 C the study
holds each array's V(IBIAS) and code-31 current against a separate deck of one reference
unit and one output unit taken from the netlist (0.7409 V and 0.3508 V in both, and the
code-31 currents equal to 63 and 51 unit currents within 0.001 %). It also holds the IA edge
against an estimate from the mirror's output conductance at 0.9 V (0.624 V against
0.631 V), and stops when either comparison misses.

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
own n-well, n-tap and p-tap. An inverter diffusion wider than 14.45 um gets a tap column
beside its source, and a gate of 14 um or longer a second one beside its drain, so that
every source and drain stays within 15 um of a tap contact (LU.2, LU.3). The LEF is a CLASS BLOCK macro with one met3 pin a port and an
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
