# rotor-trim design

rotor-trim builds a MOS-only current-controlled conveyor transconductance amplifier
(CCCTA) on sky130A for a current-sensor front end. The block follows Section 3 of
"Simple BiCMOS CCCTA Design and Resistorless Analog Function Realization" and the block
definition of Section 2 of "New Modern Circuit Block CCTA and Some Its Applications". Both
the x stage and the transconductor are nfet class-AB pairs on flipped voltage followers
(the "fvf" topology). `rotor-trim size` sizes them from the targets in specs/cccta.toml and
the gm/ID tables. This page describes the parts that are built: the topology and its
sizing, the device tables that the sizing reads, the two trim mirror arrays and the block
netlist that `make` writes from the sized design. The layout of the block is not drawn yet.

## Terminals of the block

Every port current is counted flowing into its terminal.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| REF | input | the signal reference; every terminal voltage is taken from it |
| IBIAS | input | reference current, 1 uA by default ([target] ibias_ua), which you source into the pin |
| Y | input | high-impedance voltage input |
| X | inout | low-impedance current input, vx = vy + Rx ix |
| Z | output | iz = +ix |
| OP, ON | output | io+ = +gm vz, io- = -gm vz |
| TA0..TA4, TB0..TB4 | input | trim codes of IA and IB, picked at the temperature of use, static CMOS levels, bit 0 first |

IBIAS sinks the reference current into an nfet diode, so you connect a current source from
the supply to the pin and the pin current is positive. Both arrays take their references
from that diode through mirrors ("Bias from IBIAS"). The supply current of the block is the
current drawn from VDD, plus the IBIAS current, plus every current that flows into the
block through a signal or trim pin. A current that leaves the block through a pin is not
counted.

| pin | figure | value |
|---|---|---|
| IBIAS | current | 1 uA by default. The trims reach every point's IA and IB (codes 0 to 31) from 0.835 to 1.371 uA, and keep the 10 % margin of the trim range (codes 3 to 28) from 0.982 to 1.039 uA |
| IBIAS | pin voltage | 0.417 V (tt 125 C) to 0.562 V (tt -40 C), 0.401 to 0.578 V at the crossings |
| TA0..TA4, TB0..TB4 | threshold | 0.855 V (tt -40 C) to 0.927 V (tt 125 C) |
| TA0..TA4, TB0..TB4 | input current | none with the pin low. 93 to 97 nA into the pin at VDD, which the weak pull-down sinks |
| TA0..TA4, TB0..TB4 | open pin | held low by the pull-down while IBIAS flows (3 to 5 mV against a 10 nA leak from VDD). Without the IBIAS current the pull-down is off and an open pin floats |

You should drive every trim pin. An open pin reads as 0 only while the IBIAS current flows,
and a floating pin can leave its input inverter at mid-supply, where it draws through
current. The IBIAS range comes from the sizing (build/design.toml, [bias] ibias_reach_* and
ibias_margin_*), which scales every point's LSB with IBIAS. The pin figures come from the op
bench at the five corners and from `PYTHONPATH=src .venv/bin/python doc/studies/trim_inputs.py`
("Trim inputs" in doc/studies), both at commit eca52fb on 2026-12-25.

Code 0 gives the least current and code 31 the most, in both arrays.

## Topology

Both stages are built on the same cell: a flipped voltage follower (FVF) whose source node is
shared with a signal nfet driven from the opposite input. The follower carries a fixed bias
current, so its source follows its gate, and the shunt nfet under it takes whatever current
the signal device sends into that node. The signal device's overdrive therefore moves by
the full input in both directions. In square law the difference of the two signal currents
stays linear until one side cuts off, and no output branch carries a standing current of
its own (class AB).

| stage | follower loops | signal devices | outputs |
|---|---|---|---|
| x stage, bias IA a follower | on Y (x_fy, shunt x_ny) and on X (x_fx, shunt x_nx) | x_ma (gate X, on the Y loop) split 1:1 into x_ma_x and x_ma_z; x_mb (gate Y, on the X loop) | X and Z each take half of x_ma and source a half copy of x_mb through the pfet diode x_pd (x_px, x_pz) |
| transconductor, bias IB a follower | on Z (g_fp, g_np) and on REF (g_fn, g_nn) | g_mp (gate Z, on the REF loop) and g_mn (gate REF, on the Z loop), each split 3:1 | OP takes 3/4 of g_mp and sources a 3x copy of g_mn's quarter (g_dn, g_cn); ON the mirror image (g_mn_out, g_dp, g_cp) |

With every current counted into its terminal, the stages give these forms, where Iq is the
current of one whole signal device and gm/ID its inversion level:

| figure | form |
|---|---|
| ix | (i(x_ma) - i(x_mb)) / 2, so Rx = 2 / ((gm/ID) x 2 Iq), the inverse gm of one signal device |
| iz | the same as ix, because X and Z take equal halves |
| io+ | 3/4 (i(g_mp) - i(g_mn)), so gm = 3/4 (gm/ID) x 2 Iq |
| io- | -io+ |

The topology was chosen over two others, the paper's plain port and a short-channel pair
shared by both outputs, because it is the only one of the three that fits the 300 uA supply
current at tt. The study "Topology study" gives the three candidates' current tables,
headroom, nonlinearity and offset.

REF is 1.0 V (specs/cccta.toml). The follower sources then sit near 0.2 V, and the shunt
under the transconductor's followers has the least saturation margin of every device. The
margin is 67 to 115 mV at the five corners except tt 125 C, where it falls to 22 mV, and
2 mV at ss 125 C, a crossing outside the five corners.

Each x-stage follower loop is compensated by a MIM capacitor (cap_mim_m3_1, 8 um square,
133 fF nominal) from gate to drain of its shunt: x_cy from xdy to xsy across x_ny and x_cx
from xdx to xsx across x_nx. The top plate (c0) is on the follower drain and the bottom
plate (c1, metal 3) on the follower source, which the loop holds. Without it the loops
keep -15 to +2 degrees of phase margin at the five corners from 0.2 to 10 pF at X, and a
2 uA step into X ends in a ring of 18 times the step, peak to peak. A MOS capacitor can't take this place, because both nodes are internal and
sit a few hundred mV apart, so its value would move with corner and signal through
depletion and weak inversion. The transconductor's loops keep 69 to 74 degrees without one.

| node pair | device | value | why |
|---|---|---|---|
| xdy to xsy, xdx to xsx | cap_mim_m3_1, w = l = 8 um, one a loop | 133 fF (115 to 152 fF over the kit's MIM corners) | phase margin of the x-stage follower loops |

The block holds its margin and its iz/ix response over a source capacitance of 1.5 to
6 pF at X, which includes the specification's 2 pF. Over that range every loop keeps 55.8
degrees or more with the capacitor at its low corner, and iz/ix stays above 10 MHz (12.1 MHz
at 6 pF). iz/ix peaks most at 1.5 pF, 0.98 dB with the capacitor at its high corner, and
0.21 dB at 2 pF with it at nominal. The loops keep 45 degrees or more from 1 pF
up to at least 10 pF, but iz/ix peaks 1.6 to 1.8 dB at 1 pF and falls to 6.8 MHz at 10 pF.
Below 1 pF the x_x loop loses margin (34 degrees and 4.8 dB of peaking at 0.2 pF), which a
larger capacitor does not restore, because the mode belongs to the X node and the pfet diode
x_pd. The study "Follower loops and iz/ix over corners and source capacitance" holds every
point.

### Sizing

The sizing works from the gm/ID tables at tt 27 C, then solves both stages at every corner.

1. The x-stage signal devices run at gm/ID 12. Their current follows from Rx. Their length
   and the length of the pfet copies are the pair of least gate area that keeps the z
   offset at 0.8 uA or less at 3 sigma and the iz/ix bandwidth at 15 MHz or more. These are
   the sizing's own targets inside the specification's 1 uA and 10 MHz. The offset counts
   the X/Z split of x_ma and of the pfet copies, because with X open every device ahead of
   the split moves only VX. Each group's threshold spread is read from the kit's model files
   (the sw_mm_vth0 term of delvto, with the nfet's geometry factor), one finger at a time.
   The bandwidth is solved from a small-signal model of the stage. Half of ix reaches Z
   through the X/Z split and half through the pfet mirror, so the mirror pole brings a zero
   at twice its frequency. The followers track their gates only up to their loops'
   unity-gain frequencies, which makes X look inductive and widens the band. The X follower's
   gate-source capacitance is left out of the load on X, because its source follows X.
2. The transconductor is the one of least current, over gm/ID 14, 12, 10 and 8 and L of 0.5,
   1 and 2 um, whose nonlinearity after trim is 0.7 % or less at every corner. It is tried
   at tt -40 C first, where calibration lowers IB and raises gm/ID (design review DR1).
3. Followers take a fifth of their signal device's fingers, so each signal device carries
   about five times its follower's bias. Shunts run at gm/ID 15 with L = 0.5 um.
4. The pfet copies are sized until no output carries a standing current at tt 27 C. The
   correction holds both the copies' VSD against their diodes' VSG and the VDS difference
   between the signal device's output and feedback parts. The transconductor's diodes and
   copies keep the tables' 4 um finger and take their ratio in whole fingers (the fewest
   diode fingers whose copy count lands within 0.2 %), because the kit's pfet draws 1.1 %
   less per um at a 4.232 um finger than at 4 um, which the tables can't see. The x stage's
   copies are widened instead, because X takes up their ratio error and Z copies X.
5. IA and IB are trimmed at each of the five corners and the four crossings until the
   predicted Rx is 2.6 kOhm and the output slope of the transconductor's table model is
   0.96 mA/V.
6. The compensation is the least MIM square, from 5 to 12 um, for which the Tian loop gain
   of both x-stage loops shows 55 degrees or more at all nine points and at 1.5 and 6 pF at
   X, with the capacitor at its low corner (drawn as the nominal square of equal value,
   because the tt, ss and ff sections hold the MIM at nominal). The loops are then run with
   the nominal capacitor at the design's source capacitance. Every loop must keep 55 degrees
   there, and the x-stage loops' unity-gain frequencies enter the bandwidth model. These
   runs take ngspice, so `make size` needs it as well as the tables.
7. A design whose predicted supply current at tt is over 300 uA is refused with the total
   and its three largest lines, and no design file is written.

Every device is written as fingers of about 4 um, the width of the tables, and the
fingers are repeated, never given m=.

The solver is a small nodal solution of each follower loop from the tables. It looks up
each device at its own VDS and VSB, so the body effect of the followers and the VDS of each
part are included. The predicted Rx and gm are the closed forms above at the solved
operating point. The nonlinearity is taken from the solved output over vz of -50 to +50 mV
in 21 points.

`rotor-trim size` (or `make size`) prints the design and writes build/design.toml, which holds
the targets, every device group, the compensation capacitors, the trims, the reference
ratios, the trim inputs and arrays of the block, and the predictions at every corner. The
default design at commit eca52fb (2026-12-25), where the transconductor is the first
candidate tried (gm/ID 14 and L = 1 um before trim):

| group | fingers x W (um) | L (um) | gm/ID at tt | current at tt (uA) |
|---|---|---|---|---|
| x_fy, x_fx (followers) | 2 x 4.0 | 3 | 12.4 | 7.73 |
| x_ny, x_nx (shunts) | 4 x 4.0 | 0.5 | 15.4 | 39.2, 38.4 |
| x_ma_x, x_ma_z | 4 x 4.0 each | 3 | 12.3 | 15.7 each |
| x_mb | 8 x 4.0 | 3 | 12.4 | 30.7 |
| x_pd (pfet diode) | 14 x 4.0 | 2 | 10.1 | 30.7 |
| x_px, x_pz (pfet copies) | 7 x 4.12 each | 2 | 10.1 | 15.7 each |
| g_fp, g_fn (followers) | 1 x 4.0 | 1 | 10.9 | 14.6 |
| g_np, g_nn (shunts) | 5 x 4.0 | 0.5 | 13.3 | 73.9 |
| g_mp_out, g_mn_out | 3 x 4.0 | 1 | 10.9 | 44.7 |
| g_mp_fb, g_mn_fb | 1 x 4.0 | 1 | 10.9 | 14.7 |
| g_dp, g_dn (pfet diodes) | 8 x 4.0 | 0.5 | 15.4 | 14.7 |
| g_cp, g_cn (pfet copies) | 25 x 4.0 | 0.5 | 15.4 | 44.7 |
| x_cy, x_cx (MIM) | 1 x 8.0 x 8.0 | | | |

The bias mirrors that carry the array outputs to the followers are DC devices, written to
build/design.toml with the rest (groups b_pa to b_nref). The IA array output sinks from a
pfet diode whose two copies feed the x-stage followers. The IB array output sources into an
nfet diode, and an nfet copy feeds a pfet diode whose two copies feed the transconductor's
followers. The references of both arrays come from the IBIAS diode ("Bias from IBIAS").

### Trim range

The IA and IB that hold Rx and gm are found at the five corners and at the four crossings
(ss and ff at -40 C and 125 C). The least is lowered by 10 % and the greatest raised by
10 %, for the loss that extraction and the mirrors' VDS bring. The base is the largest even
count for which codes 3 to 28 still span that range, and the LSB is the geometric middle
of the LSBs that fit (design review DR8). The LSB that the block then delivers is set by
the reference mirrors from IBIAS and moves a little with corner ("Bias from IBIAS"), so each
point's code is taken from its own LSB.

| trim | base | LSB at tt (uA) | tt | ss | ff | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|---|---|
| IA | 16 | 0.2759 | 12 | 13 | 12 | 6 | 22 | 7 | 23 | 6 | 21 |
| IB | 16 | 0.5022 | 13 | 14 | 11 | 7 | 23 | 7 | 23 | 6 | 22 |

A code pair holds Rx and gm only at the temperature at which it was picked. At a fixed
code Rx rises and gm falls as the temperature rises, as the codes above show, so you must
pick the codes again at the temperature of use.

IA and IB each span 1.84x over the nine points, so the base is 16 units and one code is
1/21 of the current at code 5. Rounding to the nearest code can therefore move Rx or gm by
up to about 2 % before the cal bench's own trim.

The compile takes each array's base and reference units from these tables of
build/design.toml, so both 5-bit arrays are built with a base of 16 units. The 1- to 4-bit
arrays of the library scale the base by 2^bits/32 to an even count of at least 2 units.

The pfet diode that the IA array output sinks from can't keep that pin at 0.66 V at
-40 C, where even a weakly inverted pfet needs VSG of 1.135 V or more. The pin sits at
0.604 V at tt -40 C and 0.591 V at ss -40 C. Below 0.66 V the array loses current through
its mirror's output conductance (3.0 to 3.5 % at 0.3 V, "Pin voltages and output
compliance"), which the 10 % margin of the range absorbs, so the sizing holds that pin at
0.3 V or more instead. The IB array's pin sits at 0.66 to 0.73 V, below its 1.159 V limit.

### Bias from IBIAS

The IBIAS pin feeds an nfet diode, and copies of that diode set the reference of each trim
array. The chain is DC only, and every device in it is 4 um wide and 4 um long a finger.

| group | kind | fingers | drain | gate | current at tt (uA) | function |
|---|---|---|---|---|---|---|
| b_nd | nfet | 12 | IBIAS | IBIAS | 1.000 | IBIAS diode |
| b_nref | nfet | 24 | IBREF | IBIAS | 2.009 | pulls the IB array's reference out of its IBIAS port |
| b_nra | nfet | 13 | bra | IBIAS | 1.103 | pulls the IA reference through b_pra |
| b_pra | pfet | 2 | bra | bra | 1.103 | pfet diode of the IA reference |
| b_prc | pfet | 2 | IAREF | bra | 1.104 | sources the IA array's reference into its IBIAS port |
| pull-down, one a trim pin | nfet | 1 | the pin | IBIAS | 0.095 with the pin at VDD | holds an open trim pin low |

At 1 uA the diode's fingers carry 83 nA each and sit in weak inversion, where a copy's
current still follows its own drain voltage. The copies' drains sit up to 0.4 V above the
diode, and at L = 1 um a first try of this chain read 3 to 10 % high over corner. So the
sizing works out every copy at its own drain voltage from the gm/ID tables, at all nine
points, with the drains loaded by the arrays' reference units. Each point's LSB is what the
copy delivers there over the array's 4 reference units. The finger counts are the most
centred in the code window of "Trim range": for every diode count up to 24 and copy counts
up to 64, the sizing takes the counts whose worst point lies farthest inside codes 3 to 28
with the 10 % margin, and the fewest fingers among equals. If no count fits, the base of that
array is lowered by 2 units, and the sizing is refused at a base of 2. The default design
keeps a base of 16 with 0.75 codes to spare for IA and 0.80 for IB.

| trim | LSB tt | ss | ff | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| IA (uA) | 0.2759 | 0.2750 | 0.2768 | 0.2711 | 0.2808 | 0.2701 | 0.2800 | 0.2721 | 0.2815 |
| IB (uA) | 0.5022 | 0.5006 | 0.5038 | 0.4933 | 0.5110 | 0.4914 | 0.5097 | 0.4952 | 0.5123 |

The LSB rises by 3.5 to 4 % from -40 C to 125 C, because the copies' drains sit higher
above the diode at 125 C. The needed IA and IB rise faster over temperature, so this helps
the window. The block prediction check ("Block netlist") finds every reference current
within 0.6 % of these figures at tt 27 C.

The IA reference needs a pfet to source it, because the IA array's reference units sink
current, so it passes through b_pra and b_prc. The IB array's reference is pulled straight
out of its pfet reference units by b_nref.

### Predictions

The table gives the figures that the sizing predicts at every corner and crossing, at the
IA and IB of the corner's code (commit eca52fb, 2026-12-25). The supply current counts
every VDD branch, the IBIAS current and the pull-downs of the trim pins that the corner's
codes drive high.

| figure | tt | ss | ff | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| IA (uA) | 7.73 | 7.98 | 7.75 | 5.96 | 10.67 | 6.21 | 10.92 | 5.99 | 10.42 |
| IB (uA) | 14.56 | 15.02 | 13.60 | 11.35 | 19.93 | 11.30 | 19.88 | 10.89 | 19.47 |
| Rx (kOhm) | 2.611 | 2.588 | 2.583 | 2.624 | 2.612 | 2.582 | 2.606 | 2.596 | 2.618 |
| gm (mA/V) | 0.971 | 0.976 | 0.946 | 0.980 | 0.971 | 0.967 | 0.955 | 0.966 | 0.974 |
| iz/ix at DC | 0.997 | 0.997 | 0.997 | 0.997 | 0.996 | 0.997 | 0.996 | 0.997 | 0.996 |
| iz/ix -3 dB at 2 pF (MHz) | 33.8 | 34.1 | 34.2 | 33.4 | 34.1 | 33.9 | 34.2 | 33.7 | 34.0 |
| iz/ix peaking at 2 pF (dB) | 0.52 | 0.52 | 0.52 | 0.56 | 0.47 | 0.55 | 0.48 | 0.56 | 0.47 |
| nonlinearity io+ (%) | 0.21 | 0.24 | 0.17 | 0.35 | 0.19 | 0.29 | 0.17 | 0.35 | 0.19 |
| nonlinearity io- (%) | 0.22 | 0.23 | 0.19 | 0.20 | 0.20 | 0.25 | 0.21 | 0.29 | 0.24 |
| margin x_y / x_x at 2 pF (deg) | 59.7 / 61.6 | 59.7 / 61.6 | 59.8 / 61.7 | 59.3 / 61.3 | 60.2 / 61.7 | 59.3 / 61.3 | 60.3 / 61.6 | 59.4 / 61.3 | 60.3 / 61.9 |
| margin g_z and g_ref (deg) | 69.3 | 69.8 | 69.1 | 68.9 | 72.4 | 69.0 | 73.8 | 68.9 | 71.2 |
| z offset 3 sigma (uA) | 0.67 | 0.67 | 0.67 | 0.66 | 0.68 | 0.67 | 0.68 | 0.67 | 0.67 |
| io+ and io- at vz = 0 (uA) | -0.01 | +0.09 | -0.12 | +1.08 | -1.96 | +1.12 | -1.79 | +1.00 | -2.12 |
| io+ and io- sigma (uA) | 2.01 | 2.03 | 1.95 | 1.98 | 2.09 | 1.96 | 2.06 | 1.95 | 2.09 |
| supply current (uA) | 268.0 | 275.7 | 257.4 | 206.8 | 370.7 | 208.6 | 371.8 | 202.0 | 363.4 |

The bandwidth takes the x-stage loops' unity-gain frequencies from the sizing's own loop
runs. The loop margins are those of that run, with the nominal capacitor and 2 pF at X.

The supply-current row of the specification holds at tt only, where the line items are:

| line | uA |
|---|---|
| x stage: pfet diode x_pd and copies x_px, x_pz | 62.1 |
| transconductor: pfet diodes and copies | 118.8 |
| IA into the two x-stage followers | 15.5 |
| IB into the two transconductor followers | 29.1 |
| IA array output, through its pfet diode | 7.7 |
| IB array output, its nfet diode and the pfet diode it feeds | 29.1 |
| IB array reference | 2.0 |
| IA reference, b_pra and b_prc | 2.2 |
| IBIAS | 1.0 |
| pull-downs of the 5 trim pins driven high | 0.5 |
| total | 268.0 |

The pfet copies are balanced at tt 27 C only, so the outputs carry a standing current of
up to 2.1 uA at the other corners (+1.1 uA at -40 C, -2.0 uA at 125 C). No row of the
specification bounds it yet (second review S5, `unbuilt:row:standing_current`).

The offset prediction counts random mismatch only. Each group's threshold spread is the
kit's one-finger sigma over the square root of its finger count (1.011 mV for an nfet
finger of 4 x 3 um, 2.040 mV for a pfet finger of 4.12 x 2 um). Its systematic part is
below 1 nA in the tables, because X and Z sit at the same voltage. The spread of io+ and
io- at vz = 0 counts each group's threshold shift times its gain to the output. A
follower's shift moves the shared source of its signal devices by the same amount, because
its shunt holds its current, so the single-finger followers carry as much as the signal
devices. `rotor-trim size` prints the share of each group at tt (g_dn 1.00 uA, each
follower 0.89 uA, g_mn_fb 0.89 uA, g_cn 0.56 uA and g_mp_out 0.51 uA for io+).

### Prediction check

`make check-prediction` sizes the design again (give `SPEC=` for another specification),
then writes testbench decks of both stages from build/design.toml, with ideal bias
sources, Y, Z, OP and ON held at REF and X fed by a current source, and runs them in ngspice
at tt 27 C. It prints the specification that the design came from. The check fails unless
every row below holds.

| figure | how it is measured | bar |
|---|---|---|
| Rx, gm of io+ and io- | dvx/dix, dio+/dvz and -dio-/dvz at the operating point | 10 % of the prediction |
| drain current of every group | a 0 V source in each group's drain | 3 % of the prediction |
| io+ and io- at vz = 0 | the operating point | 0.2 uA of the prediction, and 0.2 uA of zero |
| phase margin of x_y, x_x, g_z and g_ref | Tian's double injection at the follower drain, with the shunt gate and the capacitor on the load side and the other loops closed, at 1.5 and 6 pF at X | 45 degrees or more |
| iz/ix -3 dB | AC with 2 pF at X | 15 % of the prediction |
| iz/ix peaking | AC with 1.5 pF at X | 1 dB or less |
| z offset 3 sigma, sigma of io+ and io- | 40 samples of the tt_mm section, seeds 1 to 40, X open | 35 % of the prediction |

The 35 % bar is three times the sampling error of a 40-sample sigma, and it fails a
prediction off by a factor of 2 either way. The margin at a unity crossing is the angle
between the loop gain and -1, taken at the least of the crossings. The check also prints
the simulated nonlinearity beside the predicted one, which gates nothing.
`python -m rotor_trim.prediction build/design.toml --corner NAME` runs the same check at
any of the nine corners, in build/prediction/NAME unless --out is given.

The compensation search in `make size` and the check's 44 decks lengthen CI. On a clean
clone at commit b2e4671 (2026-12-24), `bash .ci/run` took 23.5 minutes on 8 cores and
42 minutes under `taskset -c 0,1`, where the faults check took 1135 s and the spec check
494 s. With the block netlist, its op bench and check-block (commit 7fc8497, 2026-12-25) it
took 20.2 minutes on 8 cores and 35.4 minutes on two.

The run at commit 22455a6 (2026-12-24, `PYTHONPATH=src .venv/bin/python -m
rotor_trim.prediction build/design.toml`) gave:

| figure | predicted | simulated |
|---|---|---|
| Rx (kOhm) | 2.597 | 2.588 |
| gm of io+ / io- (mA/V) | 0.962 | 0.954 / 0.954 |
| io+ and io- at vz = 0 (uA) | -0.013 | -0.014 |
| margin x_y / x_x / g_z / g_ref at 1.5 pF (deg) | | 58.0 / 58.0 / 69.3 / 69.3 |
| margin x_y / x_x / g_z / g_ref at 6 pF (deg) | | 64.1 / 66.4 / 69.3 / 69.3 |
| iz/ix -3 dB at 2 pF (MHz) | 34.0 | 35.9 |
| iz/ix peaking at 1.5 pF (dB) | | 0.74 |
| z offset 3 sigma (uA) | 0.669 | 0.624 |
| sigma of io+ / io- (uA) | 1.99 | 2.35 / 1.76 |

Every group's drain current lies within 0.5 % of its prediction. The x stage's copies read
0.4 % low and its diode side 0.4 % high, because X settles 0.35 mV low to take up the
width error of the 4.12 um pfet fingers.

The table holds the operating-point part of the check at every corner and crossing
(`PYTHONPATH=src .venv/bin/python doc/studies/prediction_corners.py build/design.toml` on
the code of commit 22455a6, 2026-12-24). The simulated nonlinearity is taken over 101
points.

| corner | Rx predicted (kOhm) | Rx simulated | gm predicted (mA/V) | gm of io+ simulated | gm of io- simulated | worst branch current | nonlinearity io+ predicted / simulated (%) | nonlinearity io- predicted / simulated (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.597 | 2.588 | 0.9619 | 0.9540 | 0.9535 | x_ma_x -0.43 % | 0.198 / 0.216 | 0.234 / 0.228 |
| ss | 2.621 | 2.611 | 0.9687 | 0.9607 | 0.9601 | x_pz -0.41 % | 0.246 / 0.235 | 0.217 / 0.245 |
| ff | 2.574 | 2.566 | 0.9539 | 0.9461 | 0.9457 | x_pz -0.45 % | 0.188 / 0.198 | 0.177 / 0.207 |
| tt_cold | 2.580 | 2.572 | 0.9744 | 0.9595 | 0.9586 | x_pz -0.48 % | 0.370 / 0.349 | 0.210 / 0.263 |
| tt_hot | 2.587 | 2.582 | 0.9711 | 0.9684 | 0.9683 | x_pz -0.33 % | 0.189 / 0.176 | 0.204 / 0.245 |
| ss_cold | 2.605 | 2.594 | 0.9641 | 0.9492 | 0.9482 | x_pz -0.46 % | 0.288 / 0.331 | 0.251 / 0.250 |
| ss_hot | 2.613 | 2.605 | 0.9570 | 0.9543 | 0.9541 | x_pz -0.31 % | 0.176 / 0.201 | 0.203 / 0.235 |
| ff_cold | 2.635 | 2.626 | 0.9855 | 0.9699 | 0.9690 | x_ma_x -0.50 % | 0.361 / 0.368 | 0.260 / 0.275 |
| ff_hot | 2.596 | 2.595 | 0.9727 | 0.9699 | 0.9698 | x_pz -0.35 % | 0.187 / 0.199 | 0.238 / 0.253 |

The closed form of gm reads 0.8 to 1.6 % above ngspice, because it leaves out the output
conductances, so the trim is set on the table model's output slope instead. The simulated
gm lies from 0.946 to 0.970 mA/V, inside the 0.9312 to 0.9888 mA/V window, before the cal
bench trims it on the extracted block.

The study "Follower loops and iz/ix over corners and source capacitance"
(`doc/studies/loops.py`) runs the loop gain and iz/ix at all nine points at 0.2, 1, 1.5, 2,
6 and 10 pF at X, the capacitor at its low and high corners, and a gear step of 2 uA into X
at the five corners. At 2 pF every step settles to 1 % in 31 to 32 ns with 8 to 9 %
overshoot (13 % and 39 ns at 1.5 pF). The design with its capacitors taken out rings with a
peak to peak 18 times the step.

The fault vt_for_2vt (tests/faults/vt_for_2vt.patch) makes the Rx form take one device's gm
at the whole pair current, so the sizing halves the x-stage current. The sizing's own
bandwidth search now reads each device's gm, sees Rx twice too high, and refuses every x
stage ("no x stage meets both of the sizing's targets"), so the fault stops at
`make check-prediction` before the check runs.

## Block netlist

`make` writes build/netlists/cccta.spice from build/design.toml with `python -m
rotor_trim.block`, and netlists/cccta.spice is the committed copy that signoff reads as the
schematic of cell cccta ([[rebuilt]] holds the two equal). It holds two subcircuits:

| subcircuit | ports | contents |
|---|---|---|
| trim_input | VDD VSS BIAS PIN OUT | the pull-down (nfet W 4 um, L 4 um, gate on BIAS) and two inverters (nfet W 0.42 um, pfet W 0.84 um, L 0.15 um) from PIN to OUT |
| cccta | VDD VSS REF IBIAS Y X Z OP ON TA0..TA4 TB0..TB4 | every device group of the design as repeated kit fingers (223 transistors), the two MIM capacitors, one trim_ia_b5 (IBIAS on IAREF, IOUT on ba) and one trim_ib_b5 (IBIAS on IBREF, IOUT on bb), and one trim_input a trim pin, whose BIAS is IBIAS and whose output drives the array's bit |

The arrays' subcircuits are their own cells' netlists. No element inside cccta is ideal,
and no instance carries m=. The buffered bit nets are named ta0_buffered and so on, because
ngspice ignores case and a net ta0 would short the pin TA0 to its own buffer's output. The
netlister checks the design before it writes, and checks the written text against the
design after (port order, every group's finger count, W and L, no m=, only kit devices and
the project's subcircuits). A missing, garbled or incomplete design is refused with exit 2
and no file written.

### Operating point bench

The op bench of `signoff run` (`python -m rotor_trim.opbench run`, a command bench on cell
cccta) runs the block at each corner with the design's codes for that corner, Y at REF, X
open with the specification's 2 pF, and Z, OP and ON held at REF. IBIAS is fed its 1 uA from
a source of its own, so its current is read. It prints:

| figure | definition |
|---|---|
| op.min_sat_margin_mv | least VDS - VDsat over every finger of every device group and the mirror device of every array unit that conducts at the code; switches, inverters, pull-downs and dummies are left out, and the log names the device |
| op.idd_ua | current into VDD, plus the IBIAS current, plus every current flowing into the block through a signal or trim pin |
| op.phase_margin_deg | least Tian phase margin of the four follower loops, each broken at its shunt gate on a copy of the netlist, the other loops closed |
| op.ia_out_v, op.ib_out_v | voltage of each array's IOUT |
| op.ibref_v | drain of b_nref, the IB array's IBIAS port |
| op.ia_loss_pct, op.ib_loss_pct | 100 (1 - I(IOUT) / ((base + code) x I(reference) / 4)), with I(IOUT) the current of the array's diode (b_pa, b_nb) and I(reference) that of b_prc or b_nref |

The rows of signoff/cccta.toml that read them, at every corner, are sat_margin (50 mV or
more), phase_margin (45 degrees or more), ia_out (0.66 V or more), ib_out (1.159 V or less),
ibref (0.279 V or more), and ia_loss and ib_loss (within 5 %, half of the 10 % that the trim
range keeps for mirror loss and extraction). Until the block is drawn, signoff holds the
schematic to them. The run at commit eca52fb (2026-12-25, `signoff run
signoff/cccta.toml --only spec`) gave:

| figure | tt | ss | ff | tt -40 C | tt 125 C |
|---|---|---|---|---|---|
| least saturation margin (mV) | 85.0 | 65.0 | 109.0 | 114.7 | 17.9 |
| device | g_np_0 | g_np_0 | g_np_0 | g_np_0 | g_np_0 |
| devices judged | 288 | 290 | 286 | 276 | 308 |
| supply current (uA) | 268.8 | 275.6 | 259.3 | 207.4 | 376.8 |
| least phase margin (deg) | 59.9 | 60.8 | 58.2 | 59.5 | 60.4 |
| IA array output (V) | 0.686 | 0.669 | 0.699 | 0.606 | 0.796 |
| IB array output (V) | 0.695 | 0.715 | 0.673 | 0.714 | 0.682 |
| IBREF (V) | 0.600 | 0.585 | 0.615 | 0.521 | 0.723 |
| IAREF (V) | 0.642 | 0.663 | 0.621 | 0.679 | 0.593 |
| IA reference (uA) | 1.104 | 1.100 | 1.107 | 1.084 | 1.123 |
| IB reference (uA) | 2.022 | 2.015 | 2.029 | 1.989 | 2.054 |
| IA array output error (%) | -0.25 | -0.04 | -0.45 | +0.50 | -1.00 |
| IB array output error (%) | +0.00 | +0.01 | -0.08 | +0.02 | -0.43 |

Two rows miss on the schematic, and both stand in signoff/pending. The shunt g_np keeps only
17.9 mV at tt 125 C, the weakness that design review W1 records for the sizing. The IA
array's output sits at 0.606 V at tt -40 C, because a pfet diode can't hold 0.66 V there
("Trim range"). Its measured output error there is +0.50 %, inside the ia_loss row and the
trim range's margin, so the loss is counted. The IB array's output and IBREF keep their
limits with 0.44 V and 0.24 V to spare, so the arrays have the headroom that "Pin voltages
and output compliance" asks for, with the one exception above. One corner takes about 25 s
of one core (11 s for the operating point, the rest for the eight AC runs of the loop gain).

The study "Op bench against second simulations" (`PYTHONPATH=src .venv/bin/python
doc/studies/op_bench.py build/design.toml`, commit eca52fb, 2026-12-25) holds each kind of
figure at tt 27 C against a second simulation. op.idd_ua (268.764 uA in that run) equals the
drain currents of every transistor whose source sits on VSS plus the currents that leave
through Z, OP and ON within 0.01 %. The margin of x_pd_0 worked out as VDS - (VGS - VTH) from
its own op-point values agrees in sign, and its VDsat is 1.10 times VGS - VTH. The least
phase margin (59.9 degrees) lies within 0.2 degrees of the sizing's own loop deck with ideal
bias sources at 2 pF.

### Block prediction check

`make check-block` (part of `make test`, so of CI) runs the same comparison as the
prediction check on the block netlist at tt 27 C: the real IBIAS chain, bias mirrors, trim
arrays and trim inputs in place of the ideal sources, at the tt codes. Each group's current
is the sum of its fingers' drain currents. It fails unless every group's current (bias groups
included) and the supply current lie within 3 % of the prediction, and Rx and gm within
10 %. It also runs the ideal-source deck and prints how far the block moves from it. The run
at commit eca52fb (2026-12-25) gave:

| figure | predicted | block | moved from the ideal-source deck |
|---|---|---|---|
| Rx (kOhm) | 2.611 | 2.602 | +0.02 % |
| gm of io+ / io- (mA/V) | 0.971 | 0.963 / 0.963 | +0.01 % / 0.00 % |
| supply current (uA) | 268.0 | 268.8 | |
| worst x-stage group current | x_mb 30.70 uA | 30.88 uA (+0.6 %) | +0.19 % |
| worst transconductor group current | g_np 73.93 uA | 74.15 uA (+0.3 %) | +0.31 % |
| worst bias group current | b_nb 14.56 uA | 14.66 uA (+0.6 %) | |

The real mirrors move the followers' bias by +0.19 % (IA) and +0.31 % (IB) from the ideal
sources, so every figure of the prediction check holds for the block too.

### Cal bench

The cal bench of `signoff run` (`python -m rotor_trim.calbench run`, a command bench on
cell cccta) measures every row of the specification's table on the block. It runs at each
corner with the design's trim codes for that corner, because the calibration that will
choose the codes is not built yet. X is fed from a current source with the specification's
2 pF beside it, Y is tied to REF, and Z, OP and ON are held at REF, as in the op bench. One
ngspice process on one thread runs the operating point, two DC steps, the vz sweep and two
AC runs, which takes about 11 s of one core. A mismatch sample runs the operating point
alone (about 5 s), because the rows that take samples read nothing else.

| figure | definition |
|---|---|
| cal.rx_kohm | dvx/dix from ix = -1 uA to +1 uA |
| cal.gm_op_ma_v, cal.gm_on_ma_v | dio+/dvz and -dio-/dvz from vz = -5 mV to +5 mV |
| cal.bw_izix_mhz | the -3 dB point of \|iz/ix\| against its level at 1 kHz, from an AC run of 40 points a decade |
| cal.izix_peaking_db | the most that \|iz/ix\| rises above its level at 1 kHz below the -3 dB point (printed, gates nothing) |
| cal.nl_op_pct, cal.nl_on_pct | the largest deviation of io+ (io-) from its least-squares line over vz from -50 mV to +50 mV in 101 points, over \|slope\| x 50 mV |
| cal.iz_offset_ua | iz with ix = 0 |
| cal.op_standing_ua, cal.on_standing_ua | io+ and io- at vz = 0 with X open |
| cal.izix_10k | the real part of iz/ix at 10 kHz |
| cal.idd_ua | current into VDD, plus the IBIAS current, plus every current flowing into the block through a signal or trim pin |

Every port current is counted flowing into its pin, and vz is taken from REF. The locked rows
read the first eight figures. signoff/cccta.toml adds rows of its own: izix_sign (iz/ix at
10 kHz from 0.95 to 1.05 at every corner, so that a reversed or halved z output fails),
standing_op and standing_on (io+ and io- within 1 uA at every corner), and two stretch rows
that hold the 40-sample mean +- 3 sigma of the same two currents to 1 uA.

Until the block is drawn, signoff holds the schematic to every row. The sign-off run at
commit 47ad23b (2026-12-25, `signoff run signoff/cccta.toml --only spec`) gave the figures
below. The peaking, the nominal z offset and the supply current away from tt, which no row
reads there, come from `signoff sim signoff/cccta.toml cal --corner tt,ss,ff,tt_cold,tt_hot
--schematic --samples 0` on the same bench.

| figure | limit | tt | ss | ff | tt -40 C | tt 125 C |
|---|---|---|---|---|---|---|
| Rx (kOhm) | 2.522 to 2.678 | 2.602 | 2.583 | 2.571 | 2.632 | 2.593 |
| gm of io+ (mA/V) | 0.9312 to 0.9888 | 0.963 | 0.965 | 0.942 | 0.958 | 0.975 |
| gm of io- (mA/V) | 0.9312 to 0.9888 | 0.963 | 0.964 | 0.941 | 0.957 | 0.974 |
| iz/ix -3 dB (MHz) | 10 or more | 35.7 | 35.6 | 36.3 | 35.2 | 35.9 |
| iz/ix peaking (dB) | | 0.22 | 0.32 | 0.13 | 0.26 | 0.16 |
| nonlinearity of io+ (%) | 1 or less | 0.224 | 0.244 | 0.199 | 0.351 | 0.195 |
| nonlinearity of io- (%) | 1 or less | 0.230 | 0.244 | 0.203 | 0.261 | 0.235 |
| z offset, nominal (uA) | | +0.0004 | +0.0004 | +0.0004 | +0.0007 | -0.0003 |
| supply current (uA) | 300 or less at tt | 268.8 | 275.6 | 259.3 | 207.4 | 376.8 |
| iz/ix at 10 kHz | 0.95 to 1.05 | 0.9971 | 0.9971 | 0.9971 | 0.9973 | 0.9964 |
| io+ and io- at vz = 0 (uA) | -1 to +1 | -0.008 | +0.088 | -0.116 | +1.070 | -1.985 |

Over the 40 samples at tt (seeds 1 to 40), the z offset is -0.37 to +0.61 uA with a sigma of
0.207 uA, so mean +- 3 sigma is -0.618 to +0.626 uA, inside the offset_z row's 1 uA. The
standing currents spread far more: io+ has a sigma of 2.55 uA and io- 2.10 uA, so mean +-
3 sigma reaches -8.06 uA and +6.36 uA. The two stretch rows miss, as the prediction check's
sigma of io+ and io- (about 2 uA, led by the single-finger followers g_fp and g_fn) said they
would. The supply current over the samples runs from 258.5 to 288.3 uA.

Every binding row of the table is met on the schematic at every corner. The own rows
standing_op and standing_on miss at tt -40 C (+1.070 uA) and tt 125 C (-1.985 uA), as
the sizing's prediction did (+1.08 and -1.96 uA, "Predictions"). The sizing balances the
pfet copies of the transconductor at tt 27 C only. Both rows stand in signoff/pending and
in design review K3. The study "Standing output current" (doc/studies/standing.md) traces
the error to the VSG of the pfet diodes and finds that a mirror at L = 1 um, its copy count
set over the five corners, keeps io+ within 0.87 uA. At vz = 0 the transconductor is
symmetric, so io+ equals io- in every nominal run. Note that the supply current at 125 C is 376.8 uA. The specification
bounds it at tt only.

`make mc` runs the z offset over 400 samples at each of the five corners through `signoff
sim` (doc/studies/mc.md, `make mc` at commit 52f5810, 2026-12-25, 89 minutes on three
cores). The mean stays within 0.003 uA of zero and the sigma between 0.208 and 0.217 uA, so
|mean| + 3 sigma is 0.625 uA at tt -40 C and 0.652 uA at tt 125 C, the worst. The 40-sample
3 sigma at tt (0.622 uA) is 1.002 times that of 40 samples of the prediction deck with ideal
bias sources (0.621 uA), and the two runs' offsets agree seed by seed with a slope of 1.002.
The standing currents spread by 2.17 to 2.44 uA sigma at every corner.

tests/test_calbench.py holds each kind of figure at tt 27 C against a second simulation or a
hand figure (commit 52f5810, 2026-12-25). Rx from the DC step (2602.31 Ohm) equals |v(X)|
of an AC run of 1 A into X at 10 kHz (2602.28 Ohm, real part positive). gm of io+ and io-
from the DC steps (0.96326 and 0.96254 mA/V) equal the AC currents at 10 kHz for 1 V at vz
(0.96329 and -0.96258 mA/V, the signs as defined). The -3 dB reading of an RC deck of
1 kOhm and 5 pF, run with the bench's own sweep, is 31.826 MHz against 31.831 MHz by hand.
cal.idd_ua (268.764 uA) equals the current into VSS of 237 devices plus the 0.016 uA that
leaves through the pins. The nonlinearity reading is held to closed forms of a cubic and of
end bumps, without ngspice. The tests run in CI and take about 50 s.

The bench, its fault and its tests add about a minute to CI. On a clean clone at commit
b1b8019 (2026-12-25), `bash .ci/run` took 36.4 minutes under `taskset -c 0,1`, against 35.4
at commit 7fc8497, with the spec check at 543 s (404 s before) and the faults check at 705 s
(762 s before). The same commit took 24.4 minutes on six cores (`taskset -c 2-7`, run beside
the two-core run).

The fault z_mirror_half (tests/faults/z_mirror_half.patch) halves the width of every finger
of x_pz, the pfet copy that sources Z, in the netlister. Its build is `make views`, because
signoff simulates the committed schematic while the block has no layout. In a copy of the
project at tt, iz/ix at 10 kHz fell to 0.780 and the nominal z offset rose to +6.04 uA. Two
[[fault]] entries, z_mirror_half_sign and z_mirror_half_offset, expect the izix_sign and
offset_z rows to fail. The faults check caught both at commit aee105b (2026-12-25, a
configuration that held the cal bench and these two faults alone, `signoff run --only
faults`): iz/ix at 10 kHz read 0.772 to 0.790 at the five corners, and the z offset's mean
+- 3 sigma over the 40 samples reached 7.12 uA.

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
| base segment | the design's base at 5 bits, 2^N/32 of it at N bits, rounded to an even count of at least 2 | the same |
| output at code c | (base + c) units, each IBIAS / 4 | (base + c) units, each IBIAS / 4 |
| mirror device | W 1 um, L 4 um | W 1 um, L 4 um |
| switch device | W 1 um, L 0.15 um | W 1 um, L 0.15 um |
| inverter | none | nfet W 0.42 um, pfet W 0.84 um, L 0.15 um |

The base segment sets the span of the trim, which is the current at the highest code over
the current at code 0.

| bits | trim_ia base | trim_ia span | trim_ib base | trim_ib span |
|---|---|---|---|---|
| 1 | 2 | 1.500 | 2 | 1.500 |
| 2 | 2 | 2.500 | 2 | 2.500 |
| 3 | 4 | 2.750 | 4 | 2.750 |
| 4 | 8 | 2.875 | 8 | 2.875 |
| 5 | 16 | 2.938 | 16 | 2.938 |

The table holds the present design's base of 16 units for both arrays, which the sizing
derives from the spread of IA and IB over the nine points ("Trim range" above). A 1-bit
array would get a single base unit, so it is rounded up to 2. The 1- to 4-bit arrays are
compiled and signed off as sizes of the array, not as the block's trims.

The nfet unit is 4 um long because a 2 um unit, at 1 uA on W/L 0.5, gave a worst DNL of
0.525 LSB at tt and -40 C over 40 mismatch samples, above the 0.5 LSB stretch row. The
pfet unit is 4 um long for the same reason: with the 2 um unit and the base of 16 units,
the trim_step_b row missed at 0.19 LSB in tt sample 28 of the dac bench (commit 5e8f43a,
2026-12-25), and the 4 um unit gives 0.699 LSB ("Code step bench").

The unit sizes are read from specs/cccta.toml, and the base and the reference count from
build/design.toml.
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
whose units come before its dummies in the deck, did not change. These unit currents are
3.6 and 7.8 times those at which the block runs the arrays, so the figures of "Code step
bench" below replace them.

### Code step bench

The dac bench of `signoff run` measures the rows trim_step_a, trim_step_b, dnl_a and dnl_b
on the extracted trim_ia_b5 and trim_ib_b5 (the arrays of [target] bits). `make` writes its
deck to build/benches/dac.sp from specs/cccta.toml and build/design.toml with
`python -m rotor_trim.dac deck`, and
benches/dac.sp is the committed copy that signoff simulates. The trim bits of both arrays
are tied together, so one ngspice run sweeps all 32 codes of both, one operating point a
code (design review DR12). After each run, `python -m rotor_trim.dac figures` reads the code
table from the run's output and prints the figures. It fails the run on a missing, short,
repeated or garbled table.

| condition | trim_ia_b5 | trim_ib_b5 | taken from |
|---|---|---|---|
| unit current | 0.2759 uA | 0.5022 uA | the sizing's LSB at tt ("Bias from IBIAS") |
| reference | 1.104 uA, sourced into IBIAS | 2.009 uA, pulled out of IBIAS | the design's [bias] references, in the directions of "Trim arrays" |
| IOUT | held at 0.686 V | held at 0.695 V | the sizing's pin voltages at tt 27 C (ia_pin_v, ib_pin_v) |
| trim bits | 0 or 1.8 V | 0 or 1.8 V | the supply |

The sizing puts the IA pin at 0.604 to 0.795 V and the IB pin at 0.674 to 0.713 V over the
five corners. The bench holds the tt value at every corner, because a change of the output
voltage moves every unit of an array alike and leaves the steps in LSB as they are.

The delivered current is counted positive for both arrays, into IOUT for the nfet sink and
out of IOUT for the pfet source. A step is the signed change of that current between
neighbouring codes, and the LSB is the magnitude of the mean step over the 31 steps.

| figure | definition |
|---|---|
| min_step_a_lsb, min_step_b_lsb | the least step over the LSB, so an array that works backwards reads about -1 |
| dnl_a_lsb, dnl_b_lsb | the largest of \|step / LSB - 1\| |
| code0_a_ua, code16_a_ua, code31_a_ua (and _b_) | the delivered current at codes 0, 16 and 31 |
| span_a, span_b | the code-31 current over the code-0 current |

With the arrays compiled from the design (a base of 16 units in both) and the 4 um pfet
unit, the run at commit eca52fb (2026-12-25, `signoff run signoff/cccta.toml --only spec`)
gave a least step of 0.576 LSB for IA (tt sample 34) and 0.699 LSB for IB (tt sample 16)
over the 40 samples, and a worst DNL of 0.488 and 0.301 LSB, so all four rows are met. At
the five corners without mismatch the least steps are 0.9995 and 0.9992 LSB. The table
below is the earlier run on the arrays of the specification (bases 32 and 20, the 2 um pfet
unit).

The locked rows draw their 40 samples at tt only. signoff/cccta.toml therefore adds four
rows that hold the same limits at all five corners without mismatch: trim_step_a_corners
and trim_step_b_corners, which bind, and the stretch rows dnl_a_corners and dnl_b_corners.

| corner | IA least step (LSB) | IA DNL (LSB) | IA code 0 / 31 (uA) | IA span | IB least step (LSB) | IB DNL (LSB) | IB code 0 / 31 (uA) | IB span |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9993 | 0.0007 | 8.934 / 17.588 | 1.969 | 0.9987 | 0.0013 | 10.222 / 26.061 | 2.550 |
| ss | 0.9993 | 0.0007 | 8.922 / 17.565 | 1.969 | 0.9987 | 0.0013 | 10.220 / 26.061 | 2.550 |
| ff | 0.9993 | 0.0007 | 8.946 / 17.612 | 1.969 | 0.9987 | 0.0013 | 10.237 / 26.062 | 2.546 |
| tt -40 C | 0.9992 | 0.0008 | 8.915 / 17.550 | 1.969 | 0.9985 | 0.0015 | 10.219 / 26.058 | 2.550 |
| tt 125 C | 0.9994 | 0.0006 | 8.954 / 17.627 | 1.969 | 0.9984 | 0.0016 | 10.548 / 26.089 | 2.473 |
| tt, worst of 40 samples | 0.653 (sample 23) | 0.454 (sample 12) | | | 0.409 (sample 2) | 0.628 (sample 19) | | |
| tt, mean and sigma of 40 samples | 0.861, 0.093 | 0.194, 0.097 | | | 0.839, 0.112 | 0.247, 0.126 | | |

Both trim-step rows are met at every corner and in all 40 samples. The IA DNL is met, and
the IB DNL misses its stretch row in 2 of the 40 samples. At 125 C the code-0 current of
the IB array rises by 0.33 uA and its span falls to 2.473. The 31 switched-off pfet units
leak 0.317 uA together there (drain currents of their switches in an operating point of the
schematic at code 0), which accounts for most of it. The figures come from `signoff run signoff/cccta.toml --only spec`
at commit 30c6d40 on 2026-12-24, and the 40 samples are signoff's seeds 1 to 40 of the
tt_mm section.

The IB unit carries 0.511 uA on W/L = 1/2 um, where its VT mismatch of 4.1 mV for one
device gives a large current error. The sigma of its worst step, from code 15 to 16, is
0.26 LSB in the schematic study below, against 0.16 LSB for the IA unit (0.2785 uA on W/L
= 1/4 um). A 4 um pfet mirror, the length that the nfet unit got for the same reason
(review R2), is the fix that the study below measures. It is not built yet, because it
redraws all five IB arrays and moves their pin voltages, which must then be measured again
(`unbuilt:fix:ib_unit_dnl`).

The mismatch study, doc/studies/trim_mismatch.py, runs the schematics of both arrays at
the same bench point over 40 samples of its own (seeds 1 to 40 of tt_mm, the dac bench
deck once a sample) at 27 C and at -40 C, where signoff draws no samples yet. The second design is
specs/cccta.toml with the pfet mirror 4 um long (doc/studies/ib_unit_4um.toml).

| array | pfet mirror L | temp | least step (LSB) | worst DNL (LSB) | sigma of the 15 to 16 step (LSB) |
|---|---|---|---|---|---|
| trim_ia_b5 | | 27 C | 0.611 | 0.389 | 0.158 |
| trim_ia_b5 | | -40 C | 0.557 | 0.443 | 0.179 |
| trim_ib_b5 | 2 um | 27 C | 0.463 | 0.538 | 0.260 |
| trim_ib_b5 | 2 um | -40 C | 0.375 | 0.628 | 0.302 |
| trim_ib_b5 | 4 um | 27 C | 0.716 | 0.284 | 0.137 |
| trim_ib_b5 | 4 um | -40 C | 0.679 | 0.321 | 0.155 |

At -40 C the IB array's least step falls to 0.375 LSB. Its 15-to-16 step lies only 2.5
sigma above the 0.25 LSB row there, so about one sample in 150 would miss the row, and a
400-sample run would be likely to hold a few. The 4 um mirror halves the sigma of the worst
step. The doubled area alone gives a factor of 0.71, and halving W/L at the same current
lowers gm/ID by about as much again in square law. Its headroom at the IB pin and at IBIAS
was not checked. The table was made by `python3 doc/studies/trim_mismatch.py
--jobs 7` and the same command with `--spec doc/studies/ib_unit_4um.toml`, at commit
7ec8b8d on 2026-12-24.

At tt and 27 C without mismatch, the code-16 current of each array is held to the count of
units on at that code times the unit current, (32 + 16) x 0.2785 uA = 13.368 uA and
(20 + 16) x 0.511 uA = 18.396 uA. The extracted arrays give 13.401 uA (+0.24 %) and
18.397 uA (+0.005 %) in the signoff run above, and the schematics give the same to the
fourth digit (`pytest -s tests/test_dac.py -k hand_check` at commit 30c6d40 on
2026-12-24, which fails beyond 2 %). A factor of 2 or an exchange of the two arrays, which
differ by 38 %, would fail it.

The fault lsb_dropped_step applies the patch of lsb_dropped_lvs, which leaves the bit-0
unit out of the GDS of every array. signoff still extracts and simulates an array whose
LVS fails, as long as its ports are drawn, and the faulty trim_ia_b5 gives a least step of
-1.5e-8 LSB in all 40 samples, so trim_step_a catches it.

The bench adds 45 ngspice runs to a sign-off run (five corners and 40 samples), and the
fault 45 more in its copy of the project. KLU (`.options klu` in the deck) solves the
extracted arrays in about 9 s a run, three times as fast as ngspice's default solver, with
currents that agree within 1e-9. On two cores, `bash .ci/run` on a clean clone took
26 minutes at commit 5d4f482 against 12 minutes at commit ccf5805, before the bench. The
spec check took 352 s and the faults check 840 s, against 359 s before (2026-12-24).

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

The nfet mirror inside the block that pulls the reference out of trim_ib_b5 (b_nref) has
its drain at that array's V(IBIAS), which fell to 0.279 V at ss and -40 C in this study, so
that mirror must stay in saturation with 0.279 V across it. These figures are for the 2 um
pfet unit and 16 uA of reference. In the block, at its own currents and with the 4 um unit,
the op bench measures that drain at 0.521 V or more and the IOUT voltages of both arrays
("Operating point bench"). The block's IBIAS pin is the diode b_nd, no longer an array's
reference (0.40 to 0.58 V, "Terminals of the block").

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

| bits | units | rows (with the dummy rows) | slots a row (with the end dummies) | dummies |
|---|---|---|---|---|
| 1 | 7 | 3 | 9 | 20 |
| 2 | 9 | 5 | 5 | 16 |
| 3 | 15 | 5 | 7 | 20 |
| 4 | 27 | 5 | 11 | 28 |
| 5 | 51 | 7 | 13 | 40 |

trim_ia_bN and trim_ib_bN have the same reference and base counts and the same slot, so
they are placed alike. The grids are those that `make test` printed at commit 48823bf on
2026-12-26.

The grid is chosen for a near-square array with few fill dummies, counting the dummy rows
and columns and taking the drawn slot as 1.8 times as tall as it is wide. No grid is more
than four times as long as it is wide in these terms.

The grid must also keep every diffusion within 15 um of the tap ring (rule LU.2 of the
kit's Magic deck), which bounds the array in one direction at least. The layout package
works out the most slots across and down from the slot pitch and the ring's position, and
the placement takes only grids that are narrow enough either way. With the default sizes
this is 13 slots across or 5 rows for both arrays. Both 5-bit arrays take 7 rows and all 13
columns. A specification for which no grid is within reach is refused before any file is
written.

The netlist and the layout are both written from this placement by `rotor-trim compile`.

## Layout

The layout is drawn with klayout.db from the same placement, with rule values taken from
the PDK's KLayout and Magic decks (src/rotor_trim/layout/rules.py names each rule). The
slot's height follows the two gate lengths: with the default units every slot of both
arrays is 2.2 um wide and 5.4 um tall. Every unit is drawn the same way, so the units
match. A unit is one vertical diffusion stripe crossed by the mirror gate and the switch
gate. The mirror gate is contacted on the left, the switch gate on the right, and the node
between them is left uncontacted except in dummies, where it is tied to the rail. When both
gates are short, the gate contacts of neighbouring units would come closer than npc.2, so
the slot is widened until their npc openings keep that spacing (2.28 um with two 0.15 um
gates).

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
| trim_ia_b1 | 473.1 | trim_ib_b1 | 624.2 |
| trim_ia_b2 | 494.0 | trim_ib_b2 | 614.5 |
| trim_ia_b3 | 645.0 | trim_ib_b3 | 804.4 |
| trim_ia_b4 | 927.9 | trim_ib_b4 | 1160.2 |
| trim_ia_b5 | 1467.1 | trim_ib_b5 | 1755.8 |

The areas are the figures of `signoff run signoff/cccta.toml` (`make test` at commit
48823bf, 2026-12-26), where all ten arrays pass DRC, LVS, parasitic extraction and the LEF
check; each array's LEF SIZE gives the same area. Of each pair the IB array is the larger:
its grid is the same, and its n-well, guard ring and inverter strip are added to it.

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
  closed p-tap ring on VSS that touches no n-well surrounds the units' well;
- every diffusion and tap under nsdm or psdm lies at least 0.125 um inside it (nsd.5a and
  psd.5a), except along an edge that butts diffusion or tap under the other implant.
  Neither the kit's KLayout deck nor Magic's full rules check this enclosure away from a
  butted junction, so the DRC of `signoff run` does not see it.

After extraction with resistance and capacitance, the 3-bit arrays give the same code
sweep as their schematics to within 3 nA (`python3 doc/studies/extracted_codes.py`,
commit e7cd5bd, 2026-12-24): 8.047 uA to 15.088 uA for trim_ia_b3 and 5.995 uA to
12.989 uA for trim_ib_b3 in steps of about 1 uA.
