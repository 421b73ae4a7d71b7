# Standing output current

At vz = 0 the standing current of OP (and of ON, which equals it by symmetry) is what is left
of two copy errors after the finger ratio of the pfet mirror has cancelled them at tt 27 C.
Both errors come from the VSG of the transconductor's pfet diodes (g_dp, g_dn), which falls
from 1.110 V at tt -40 C to 0.854 V at tt 125 C while OP and ON stay at REF. The pfet copies
g_cp and g_cn sit at a VSD of 0.800 V against their diodes' VSG. The feedback parts of the
signal nfets (g_mp_fb, g_mn_fb) have their drains at VDD - VSG, a VDS of 0.491 to 0.748 V,
while the output parts, with their drains at REF, see about 0.80 V. When VSG rises in the cold,
the nfet output part draws more than three times its feedback part and the pfet copy draws less
than its share, so io+ goes positive. In the heat both errors shrink, and the fixed finger
ratio (25/8 against 3) pulls io+ negative. The two errors add, and at L = 0.5 um the pfet
mirror carries slightly more than half of the swing.

A pfet mirror at L = 1 um, with its copy count set for the least worst current over the five
corners instead of zero at 27 C, brings io+ within 1 uA at every corner (+0.866 uA at worst).
gm, nonlinearity, iz/ix bandwidth, z offset and supply current stay inside their rows, and the
least saturation margin and the loop margins move by 0.1 mV and 0.1 degree at most. The change
costs gate area and bandwidth of io+ over vz, which no row bounds. Neither the longer mirror
alone (balanced at 27 C) nor a new balance alone is enough.

## How the copies err

Every finger of a group sits on the same gate, source and bulk nets as the other part of its
copy pair, so at vz = 0 the two parts differ in VDS alone. io+ is the output part's current
less the pfet copy's, which splits into three terms: the nfet copy error, the pfet copy error
and the finger ratio. The table gives one finger of each part of the design as it is built.
g_mn_out, g_mn_fb, g_dp and g_cp read the same as their mirror images.

| figure | tt | ss | ff | tt -40 C | tt 125 C |
|---|---|---|---|---|---|
| g_mp_out, one finger (uA / V) | 14.950 / 0.796 | 15.302 / 0.813 | 14.097 / 0.776 | 11.512 / 0.800 | 20.763 / 0.802 |
| g_mp_fb, one finger (uA / V) | 14.692 / 0.592 | 15.017 / 0.590 | 13.875 / 0.593 | 11.150 / 0.491 | 20.684 / 0.748 |
| g_dn, one finger (uA / V) | 1.836 / 1.004 | 1.877 / 1.022 | 1.734 / 0.983 | 1.394 / 1.110 | 2.586 / 0.854 |
| g_cn, one finger (uA / V) | 1.794 / 0.800 | 1.833 / 0.800 | 1.696 / 0.800 | 1.339 / 0.800 | 2.571 / 0.800 |
| nfet copy, out / fb - 1 (%) | +1.757 | +1.901 | +1.601 | +3.242 | +0.382 |
| pfet copy, cn / dn - 1 (%) | -2.297 | -2.363 | -2.196 | -3.960 | -0.562 |
| nfet copy term (uA) | +0.774 | +0.857 | +0.666 | +1.085 | +0.237 |
| pfet copy term (uA) | +1.054 | +1.109 | +0.952 | +1.380 | +0.363 |
| finger ratio term (uA) | -1.837 | -1.877 | -1.734 | -1.394 | -2.585 |
| io+ and io- (uA) | -0.008 | +0.088 | -0.116 | +1.070 | -1.985 |

The three terms add to io+ within 1 nA of the printed figures at every corner. The feedback
current (g_mn_fb) rises from 11.15 uA at -40 C to 20.68 uA at 125 C with the IB code, so a copy
error of 1 % of the output part's current is worth 0.33 uA at -40 C and 0.62 uA at 125 C. The
balance should therefore lie above 27 C. Every io+ of the design equals the cal bench's signoff
run at commit aee105b.

The copy count of g_cp and g_cn that would zero io+ at a corner follows from one run, because
OP is held and an added copy finger only lowers io+ by that finger's current. For the design it
is 25.80 at -40 C and 24.23 at 125 C. No copy count over the 8 diode fingers of the L = 0.5 um
mirror, whole or not, keeps both ends within 1 uA. The best one (24.77 fingers, worked out from
these figures) still leaves +-1.38 uA.

## Variants

Each variant is the design with the named groups changed, every finger 4 um wide and whole, and
the trim codes of the design at each corner. The copy counts of the mirror variants are the
whole counts of least worst |io+| over the five corners, which the run also prints.

| variant | change | tt | ss | ff | tt -40 C | tt 125 C | worst | with the 27 C balance |
|---|---|---|---|---|---|---|---|---|
| design | g_dp, g_dn 8 and g_cp, g_cn 25 fingers at L = 0.5 um | -0.008 | +0.088 | -0.116 | +1.070 | -1.985 | -1.985, miss | -1.974 |
| balance_middle | mirror at L = 0.5 um, 10 and 31 fingers | +0.242 | +0.347 | +0.116 | +1.278 | -1.670 | -1.670, miss | -2.017 |
| signal_2um | g_mp_out, g_mn_out 6, g_mp_fb, g_mn_fb 2 and g_fp, g_fn 2 fingers at L = 2 um | -0.176 | -0.104 | -0.254 | +0.884 | -2.040 | -2.040, miss | -1.789 |
| mirror_1um | mirror at L = 1 um, 16 and 49 fingers | +0.349 | +0.423 | +0.263 | +0.866 | -0.590 | +0.866 | -1.084 |
| mirror_1um_12 | mirror at L = 1 um, 12 and 37 fingers | +0.150 | +0.219 | +0.075 | +0.705 | -0.851 | -0.851 | -1.063 |
| mirror_2um | mirror at L = 2 um, 32 and 98 fingers | +0.328 | +0.385 | +0.259 | +0.823 | -0.550 | +0.823 | -1.012 |
| mirror_1um_signal_2um | mirror_1um and signal_2um | +0.144 | +0.194 | +0.088 | +0.656 | -0.715 | -0.715 | -0.917 |

All currents are io+ at vz = 0 in uA, against the +-1 uA of standing_op and standing_on. The
last column is the worst io+ that the same variant would give with a copy count that zeroes io+
at tt 27 C exactly, which is how the sizing balances the copies now. It is worked out from the
run, not simulated.

At L = 1 um the pfet copy error swings by 0.75 points from -40 C to 125 C instead of 3.40, but
the nfet copy error keeps its swing (2.79 points), and the higher VSG of the longer diode
lowers the drain of the feedback part by 36 mV at tt. The L = 2 um mirror gains only 0.04 uA
over L = 1 um, because the nfet term is then most of the error. The signal nfets at 2 um cut
the nfet swing from 2.86 to 2.40 points, which alone is not enough.

The other figures of the cal and op benches, least and greatest over the five corners:

| variant | gm of io+ and io- (mA/V) | nonlinearity, worst (%) | iz/ix -3 dB (MHz) | supply at tt (uA) | least sat margin (mV) | least sat margin, signal and mirror (mV) | g_z, g_ref margin (deg) | io+ -3 dB over vz (MHz) | mirror gate area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| design | 0.9411 to 0.9746 | 0.351 | 35.23 to 36.11 | 268.8 | 17.9 | 377.8 | 70.4 | 137.5 | 132 |
| balance_middle | 0.9384 to 0.9722 | 0.404 | 35.23 to 36.11 | 268.8 | 17.9 | 388.8 | 70.4 | 119.2 | 164 |
| signal_2um | 0.9711 to 0.9976 | 0.292 | 35.23 to 36.11 | 268.6 | 44.4 | 360.0 | 33.9 | 397.5 | 132 |
| mirror_1um | 0.9388 to 0.9669 | 0.304 | 35.23 to 36.11 | 268.6 | 18.0 | 352.4 | 70.4 | 40.3 | 520 |
| mirror_1um_12 | 0.9407 to 0.9687 | 0.277 | 35.23 to 36.11 | 268.6 | 18.0 | 337.7 | 70.4 | 49.4 | 392 |
| mirror_2um | 0.9391 to 0.9670 | 0.286 | 35.23 to 36.11 | 268.6 | 18.0 | 332.2 | 70.4 | 10.5 | 2080 |
| mirror_1um_signal_2um | 0.9692 to 0.9962 | 0.302 | 35.23 to 36.11 | 268.2 | 44.5 | 334.6 | 33.9 | 41.0 | 520 |

The least saturation margin over every judged device is that of g_np_0 at tt 125 C in every
variant, the weakness of design review W1, and the least over the signal devices and the mirror
is that of g_mp_fb_0 at tt -40 C. The least phase margin of the four follower loops is 59.5
degrees (tt -40 C, an x-stage loop) in every variant but the two with 2 um signal nfets. io+ -3
dB over vz is read from an AC run with OP held at REF and falls with the pole of the pfet
diodes. At tt it is 144.6 MHz for the design, 42.9 MHz for mirror_1um, 52.2 MHz for
mirror_1um_12 and 11.2 MHz for mirror_2um. The z offset is the same in every variant (-0.0003
to +0.0007 uA). Rx and iz/ix at 10 kHz were not printed by this run.

The signal nfets at 2 um fail twice. The g_z and g_ref loops, whose nodes now carry four times
the gate area of the signal devices and followers, fall to 33.9 to 37.9 degrees, under the 45
degrees of the phase_margin row. gm rises by about 3 % at the design's codes, to 0.9976 mA/V at
ss, above the 0.9888 mA/V of the gm rows, so the trims would have to be found again. The
variant does lift the margin of the shunt g_np_0 at tt 125 C from 17.9 to 44.4 mV.

## Recommendation

You should size the transconductor's pfet mirror (g_dp, g_dn, g_cp, g_cn) at L = 1 um, and
choose its copy count for the least worst |io+| over the five corners rather than for zero io+
at tt 27 C. With the mirror's current density kept this is 16 diode and 49 copy fingers of 4 um
(mirror_1um). For the design the sizing already predicts io+ at every corner within 0.03 uA of
the cal bench (+1.08 and -1.96 uA against +1.070 and -1.985 uA), so it can make that choice
from its own solution. Both parts are needed, because mirror_1um balanced at 27 C would reach
-1.08 uA at 125 C.

The change costs 388 um2 of gate area (the mirror grows from 132 to 520 um2) and takes io+ -3
dB over vz from 145 MHz to 43 MHz at tt, still above the 35 MHz of iz/ix. gm moves by less than
1 %, the worst nonlinearity falls from 0.351 to 0.304 %, the supply current at tt falls by 0.2
uA, and the saturation margin of g_mp_fb falls by 25 to 53 mV to 352 mV or more. The 12 and 37
fingers of mirror_1um_12 reach the same worst current (-0.851 uA) with 392 um2 and 52 MHz at
tt, if the sizing lets the mirror's gm/ID move.

Either count leaves only 0.13 to 0.15 uA of the 1 uA row. The crossings (ss and ff at -40 C and
125 C) were not run, and the sizing predicts -2.12 uA for the design at ff 125 C, 0.16 uA
beyond its -1.96 uA at tt 125 C. No variant was run with mismatch, whose spread (2.55 uA sigma
at tt, design review K4) these changes are not meant to reduce. The shunt margin of W1 and its
sat_margin row stay as they are.

## Run

The tables were written from the output of `PDK_ROOT=/opt/pdk PYTHONPATH=src .venv/bin/python
doc/studies/standing.py` at commit 132d036 on 2026-12-25, which took 16 minutes with ngspice 45
on two cores. The script now runs one ngspice a core of the affinity that it is started
with (`taskset -c 2,3` for two cores). The page is not generated. The script writes each variant's netlist with
rotor_trim.block from a changed copy of build/design.toml into build/standing/, beside includes
of build/netlists/trim_ia_b5.spice and trim_ib_b5.spice, and checks it against the changed
design. At each corner it runs the cal bench's deck, the op bench's operating point with one AC
run of io+ over vz, and the op bench's loop deck, under a header of its own (`.lib` of the
kit's sky130.lib.spice at the corner's process, and `.temp`). It stops if io+ of the cal deck
and of the op deck differ by more than 5 nA, or if the three copy terms miss io+ by as much.
`--only NAME ...` runs some of the variants.

The kit's `.lib` sections give every cal figure of the design as the signoff run at commit
aee105b did, except iz/ix -3 dB at ss and ff (35.92 and 36.11 MHz against 35.6 and 36.3 MHz
there). The difference was not traced.
