# gm/ID tables of nfet_01v8 and pfet_01v8

The gm/ID tables hold the small-signal figures of the two core devices, nfet_01v8 and
pfet_01v8, over a grid of lengths and bias voltages. ngspice sweeps every device at the
corners tt, ss and ff and at -40, 27 and 125 C, so there are 18 tables. Each is one file,
build/gmid/DEVICE_CORNER_TEMP.npz (for example nfet_01v8_tt_27.npz), which also records the
device, corner, temperature, width, model library and ngspice version that made it.

| axis | values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 4, 6 and 8 um |
| VGS | 0 to 1.8 V in 10 mV steps |
| VDS | 0 to 1.8 V in 50 mV steps |
| VSB | 0 to 0.6 V in 0.15 V steps |

VSB is swept in 0.15 V steps rather than at 0, 0.3 and 0.6 V alone, because the current
between those three steps could not be interpolated within 1 % (finding G2 of the design
review). The grid holds all three.

Every device is drawn with W = 4 um, which lies inside the 3 to 5 um width bin of the kit's
models. ngspice 45 takes a length bin with both of its ends included, and on an edge that
two bins share it takes the shorter bin, so L = 0.18, 0.25, 0.5, 1, 2, 4 and 8 um are
computed with the bin that ends there. Every other grid length lies inside a bin. Every
netlist of the same L gets the same bin, so the tables agree with the circuits that use
them. Every bin from 0.15 to 8 um holds at least one grid length. The figures are given
per um of width, and they hold for a device whose width lies in the same width bin.

| figure | unit | meaning |
|---|---|---|
| id | A/um | drain current |
| gm, gds, gmb | S/um | gate, output and body transconductance |
| cgg | F/um | gate capacitance, overlaps included |
| cgs, cgd | F/um | gate-source and gate-drain capacitance at the model's inner nodes, overlaps included |
| source_ohm, drain_ohm | ohm | source and drain series resistance at W = 4 um, for each L and VSB |
| vth | V | threshold voltage |
| vdsat | V | saturation voltage of the model |

The model's own gm, gds, gmb and cgg are taken at its inner source and drain, behind the
kit's diffusion resistance (rsh times the default nrs = nrd = 0.14/W squares). The tables
refer them to the terminals. The resistance is found for each L and VSB from the drop
between the terminal and the model's inner voltages, and the build stops if it is not one
value within 2 %. The tables built at commit 38b711c on 2026-12-24 hold 16.30 ohm for the
nfet and 55.24 to 55.27 ohm for the pfet at every corner. The model's own cgg, cgs and cgd
leave out the overlap capacitances, and the tables add them, so cgg is the whole
capacitance that the gate terminal sees. The bias voltages and the figures other than the
capacitances are magnitudes. For the pfet, VGS means VSG, VDS means VSD and
VSB means VBS.

## Building the tables

You build the tables with:

```
PDK_ROOT=/opt/pdk make gmid
```

This runs `rotor-trim gmid --out build/gmid`. Each table is one batch ngspice run with one
thread, in its own folder under build/gmid/run, and as many runs go at a time as the process
has cores (`--jobs` sets another count). A table is written whole or not at all.

A table is rebuilt only when its deck, the generator (the sweep module, the raw file reader
and the deck template), one of the kit's model files that its corner reads, or the ngspice
binary, its spinit or its version has changed. ngspice runs without any .spiceinit.
A second `make gmid` therefore rebuilds nothing and reports every table as up to date.
`rotor-trim gmid --force` rebuilds all 18.

## Looking up an operating point

You load a table by device, corner and temperature and ask it for a point at a given
gm/ID or VGS:

```python
from rotor_trim.gmid.table import TableError, load

nfet = load("nfet_01v8", "tt", 27)
point = nfet.at_gmid(15, l=1.0, vds=0.9)
print(f"VGS {point.vgs:.3f} V, ID/W {point.id_per_um * 1e6:.2f} uA/um, fT {point.ft_hz / 1e9:.2f} GHz, "
      f"gm/gds {point.gm_gds:.0f}, VDsat {point.vdsat * 1e3:.0f} mV")

point = nfet.at_vgs(0.7, l=1.0, vds=0.72, vsb=0.15)
print(f"gm/ID {point.gm_id:.2f} 1/V, ID/W {point.id_per_um * 1e6:.2f} uA/um")

try:
    load("pfet_01v8", "tt", 27).at_gmid(17.48, l=2.0, vds=0.9)
except TableError as error:
    print(error)
```

Run with `PYTHONPATH=src .venv/bin/python` at commit 38b711c on 2026-12-24, it prints:

```
VGS 0.681 V, ID/W 1.52 uA/um, fT 0.65 GHz, gm/gds 171, VDsat 108 mV
gm/ID 16.16 1/V, ID/W 1.19 uA/um
pfet_01v8 tt 27 C: gm/ID = 17.48 is reached at more than one VGS (near 0.89, 0.93, 0.96 V) at L = 2 um, VDS = 0.9 V, VSB = 0 V, so it has no single operating point
```

`load` reads build/gmid of the project unless you give a folder as its fourth argument.
`column(l, vds, vsb)` gives every figure along VGS as numpy arrays, which is the way to
plot or search a whole curve.

| Point field | unit | meaning |
|---|---|---|
| gm_id | 1/V | gm/ID |
| id_per_um | A/um | drain current per um of width |
| vgs | V | gate-source voltage |
| gm_gds | | intrinsic gain |
| ft_hz | Hz | gm/(2 pi cgg) |
| vth | V | threshold voltage |
| vdsat | V | saturation voltage |
| cgg_per_um | F/um | gate capacitance, overlaps included |

L must be one of the grid lengths and is never interpolated, because the figures are far
from linear in L and two neighbouring grid lengths can sit in different bins. Between two
VDS steps the current and gm follow cubics whose slopes at the grid points are gds and the
slope of gds along VGS, and gds is the slope of the current's cubic, because a straight
line misses both near the saturation knee. The other figures are interpolated linearly in
VDS. Between two VSB steps the current is interpolated on a log scale and gm, gds and gmb
as ratios to it, because the body effect moves the threshold and the current depends
exponentially on it. Between two VGS steps the current is interpolated on a log scale and
the other figures linearly. An L that is not a grid length,
a VGS, VDS or VSB outside the grid, any argument that is not a number and a missing or
unreadable table all raise TableError.
`at_gmid` also refuses a gm/ID that the column never reaches, one that it reaches at more
than one VGS (as in the example) and a column without drain current (VDS = 0).

## Accuracy

The tests compare the tables with a separate ngspice simulation of one device at a time
(an operating point and an AC analysis at 1 MHz, which measures gm, gds and cgg at the
terminals). The figures below are from `pytest tests/test_gmid.py -k "second_simulation or
between"` at commit 38b711c on 2026-12-24. At four grid points the drain current, gm/ID,
gm/gds, cgg, vth and vdsat agree within 0.01 %. There the model's own gm is 4.2 % above
the terminal gm for an nfet at L = 0.15 um and VGS = 1.2 V, and 0.3 to 1.4 % above it at
the other three points, which is what the referral to the terminals removes.

| bias | lookup | ID | gm/ID | gm/gds |
|---|---|---|---|---|
| saturation, VGS, VDS and VSB between grid points (4 points) | at_vgs | -0.69 to 0.00 % | +0.12 to +0.41 % | -0.38 to +0.03 % |
| near the knee or in triode, VSB on the grid (4 points, VDS 0.025 to 0.275 V) | at_vgs | -0.14 to -0.02 % | +0.02 to +0.15 % | -0.50 to 0.00 % |
| nfet, L = 1 um, VDS = 0.125 V, 30 mV above VDsat, VSB = 0.225 V | at_vgs | -0.61 % | -0.09 % | -3.04 % |
| saturation, between grid points (3 points) | at_gmid | -0.80 to -0.39 % | | |
| nfet, gm/ID 20.9 of at most 27.7, VSB = 0.525 V | at_gmid | -2.02 % | | |
| pfet, gm/ID 17.6, L = 2 um (the model's hump) | at_gmid | +16.7 % | | |

The last three rows are listed misses of the tests. Near the knee the VSB interpolation of
gds misses, because the knee moves with VSB. Where gm/ID barely changes with the current, a
small error of gm/ID is a large error of the current, so you should look a pfet near the
hump up by VGS.

## Plots

The three plots below show nfet_01v8 and pfet_01v8 at tt and 27 C, VDS = 0.9 V and VSB = 0
for five lengths. Each curve is cut where the current falls below 1e-12 A/um, so deep
leakage does not flatten the plots. The PNG files are generated by gmid_plots.py in this
folder with `make gmid-plots`, which runs
`PYTHONPATH=src .venv/bin/python doc/studies/gmid_plots.py --tables build/gmid --out doc/studies`.
They were made at commit 38b711c on 2026-12-24 with matplotlib 3.11.2, from tables that
ngspice-45 built from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice. Regenerate them
rather than edit them.

![gm/ID against ID/W](gmid_density.png)

![fT against gm/ID](gmid_ft.png)

![gm/gds against gm/ID](gmid_gain.png)

The figures in the next table are printed by the same run. gm/ID is read at three current
densities, and fT and gm/gds are taken over the plotted part of each curve.

| device | L (um) | highest gm/ID (1/V) | gm/ID at 10 nA/um | at 1 uA/um | at 10 uA/um | highest fT | gm/gds |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 24.6 | 24.1 | 20.3 | 14.0 | 56.4 GHz | 6 to 24.7 |
| nfet_01v8 | 0.5 | 26.9 | 25.1 | 19.0 | 9.3 | 11.8 GHz | 7.53 to 143 |
| nfet_01v8 | 1 | 27.7 | 25.2 | 16.8 | 6.7 | 3.71 GHz | 5.58 to 173 |
| nfet_01v8 | 2 | 26.8 | 24.2 | 14.3 | 4.5 | 1.07 GHz | 4.04 to 204 |
| nfet_01v8 | 8 | 27.0 | 23.1 | 7.5 | 2.1 | 74 MHz | 3.5 to 402 |
| pfet_01v8 | 0.15 | 24.7 | 14.1 | 14.3 | 7.5 | 26.2 GHz | 2.9 to 8.4 |
| pfet_01v8 | 0.5 | 30.3 | 18.1 | 13.0 | 4.8 | 4.29 GHz | 16.1 to 169 |
| pfet_01v8 | 1 | 30.2 | 17.7 | 10.5 | 3.5 | 1.23 GHz | 28.6 to 743 |
| pfet_01v8 | 2 | 30.5 | 17.5 | 7.8 | not reached | 312 MHz | 53.1 to 1190 |
| pfet_01v8 | 8 | 29.0 | 16.9 | 3.9 | not reached | 19.8 MHz | 211 to 3514 |

In weak inversion the nfet reaches 26.8 to 27.7 1/V for L of 0.5 um and more, and 24.6 1/V at
0.15 um. The pfet reaches 29 to 30.5 1/V for the same lengths, but its density plot shows a
shoulder at about 17 1/V for every L from 0.5 to 8 um. At L = 0.5, 2 and 8 um its gm/ID even
rises slightly with VSG somewhere between VSG = 0.87 and 0.97 V (from 17.46 to 17.50 1/V
between 0.91 and 0.95 V at L = 2 um), while at L = 1 um it only flattens. This is a hump in
the model's current, and the gain plot shows it as a step in gm/gds at the same gm/ID. At
L = 0.15 um the hump is larger and lower (14.08 to 15.21 1/V between VSG = 0.41 and 0.62 V),
and the pfet already carries 1e-11 A/um at VSG = 0. `at_gmid` refuses a gm/ID that a hump
makes ambiguous, so you should pick an inversion level clear of it or look up the point by
VGS. The pfet at L = 2 and 8 um stays below 10 uA/um up to VSG = 1.8 V.

The inversion level moves strongly with temperature. The section "Highest gm/ID" of
"Headroom of nfet_01v8 and pfet_01v8" (printed by
`PYTHONPATH=src .venv/bin/python -m rotor_trim headroom --tables build/gmid` at commit
7836eb9 on 2026-12-24) gives the highest gm/ID along VGS at VDS = 0.9 V and VSB = 0, taken
where the drain current is 1 nA/um or more:

| device | L (um) | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|---|
| nfet_01v8 | 0.5 | 33.3 | 26.2 | 19.9 |
| nfet_01v8 | 1 | 33.7 | 26.7 | 20.3 |
| nfet_01v8 | 2 | 32.7 | 25.7 | 19.4 |
| pfet_01v8 | 0.5 | 22.2 | 22.5 | 20.6 |
| pfet_01v8 | 1 | 21.8 | 21.2 | 20.0 |
| pfet_01v8 | 2 | 22.1 | 19.1 | 18.8 |

An nfet carrying 1 nA/um or more therefore stays below about gm/ID 20 at 125 C, and an
inversion level near 20 that is chosen at 27 C can't be held at the hot corner. The pfet
reaches its higher gm/ID only below 1 nA/um at every corner.

## Build time

The times below are wall-clock times of a build of all 18 tables from an empty build/gmid
on an 8-core AMD EPYC host, with .venv already made. The 2-core run is held to two cores
with taskset, which the command reads as its core count. Both used about 180 s of CPU
time. A second `make gmid` on built tables took 1.2 s. The 18 tables take 213 MB in
build/gmid.

| cores | command | seconds | commit | date |
|---|---|---|---|---|
| 8 | `rm -rf build/gmid; time make gmid` | 31.7 | 3a41ebe | 2026-12-24 |
| 2 | `rm -rf build/gmid; time taskset -c 0,1 make gmid` | 92.7 | 3a41ebe | 2026-12-24 |
