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

Every device is drawn with W = 4 um. The kit models these devices in bins of length and
width, and a bin holds a device when lmin <= L < lmax. Each L of the grid is therefore
either the lower edge of a length bin or lies inside one, and W = 4 um lies inside the 3 to
5 um width bin, so every point of a table is computed with exactly one bin's parameters.
The figures are given per um of width, and they hold for a device whose width lies in the
same width bin.

| figure | unit | meaning |
|---|---|---|
| id | A/um | drain current |
| gm, gds, gmb | S/um | gate, output and body transconductance |
| cgg, cgs, cgd | F/um | gate capacitances, overlaps included |
| vth | V | threshold voltage |
| vdsat | V | saturation voltage of the model |

The model's own gm, gds and gmb are taken at its inner source and drain, behind the kit's
diffusion resistance (rsh times the default nrs = nrd = 0.14/W squares, 16 ohm for the nfet
at tt and 55 ohm for the pfet at ss, both at W = 4 um). The tables refer them to the
terminals. At the points of the second-simulation test in tests/test_gmid.py, the model's
own gm is 4.2 % above the terminal gm for an nfet at L = 0.15 um and VGS = 1.2 V, and
0.3 % above it in moderate inversion. The resistance is found at each table from the drop between the
terminal and the model's inner voltages, and the build stops if it is not one value. The
model's own cgg, cgs and cgd leave out the overlap capacitances. The tables add them, so
cgg is the whole capacitance that the gate node sees. The bias voltages and the figures
other than the capacitances are magnitudes. For the pfet, VGS means VSG, VDS means VSD and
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
and the deck template) or one of the kit's model files that its corner reads has changed.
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

Run with `PYTHONPATH=src .venv/bin/python` at commit 6b9633a on 2026-12-24, it prints:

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
from linear in L and two neighbouring grid lengths can sit in different bins. VDS is
interpolated linearly between grid points. Between two VSB steps the current is
interpolated on a log scale and gm, gds and gmb as ratios to it, because the body effect
moves the threshold and the current depends exponentially on it. Between two VGS steps the
current is interpolated on a log scale and the other figures linearly. An L that is not a grid length,
a VGS, VDS or VSB outside the grid and a missing or unreadable table all raise TableError.
`at_gmid` also refuses a gm/ID that the column never reaches, one that it reaches at more
than one VGS (as in the example) and a column without drain current (VDS = 0).

## Accuracy

The tests compare the tables with a separate ngspice simulation of one device at a time
(an operating point and an AC analysis at 1 MHz, which measures gm, gds and cgg at the
terminals). The figures below are from `pytest tests/test_gmid.py -k "second_simulation or
between"` at commit 6b9633a on 2026-12-24. At grid points the drain current, gm/ID, gm/gds,
vth and vdsat agree within 0.01 % and cgg within 1.5 %. Between grid points in saturation
the error stays within 1 %, but it grows in triode and where gm/ID is flat.

| bias | lookup | ID | gm/ID | gm/gds |
|---|---|---|---|---|
| saturation, VGS, VDS and VSB between grid points (4 points) | at_vgs | -0.70 to 0.00 % | +0.12 to +0.41 % | -0.74 to -0.06 % |
| nfet, L = 1 um, VDS = 0.125 V (triode edge) | at_vgs | -1.72 % | -0.84 % | -25 % |
| nfet, L = 0.15 um, VDS = 0.075 V (triode) | at_vgs | -1.95 % | +1.49 % | -0.69 % |
| saturation, between grid points (3 points) | at_gmid | -0.80 to -0.39 % | | |
| nfet, gm/ID 20.9, VSB = 0.525 V (weak inversion) | at_gmid | -2.02 % | | |
| pfet, gm/ID 17.6, L = 2 um (the model's hump) | at_gmid | +16.7 % | | |

The last four rows are listed misses of the tests. Look devices up in saturation, and look
a pfet near the hump up by VGS.

## Plots

The three plots below show nfet_01v8 and pfet_01v8 at tt and 27 C, VDS = 0.9 V and VSB = 0
for five lengths. Each curve is cut where the current falls below 1e-12 A/um, so deep
leakage does not flatten the plots. The PNG files are generated by gmid_plots.py in this
folder with `make gmid-plots`, which runs
`PYTHONPATH=src .venv/bin/python doc/studies/gmid_plots.py --tables build/gmid --out doc/studies`.
They were made at commit 6b9633a on 2026-12-24 with matplotlib 3.11.2, from tables that
ngspice-45 built from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice. Regenerate them
rather than edit them.

![gm/ID against ID/W](gmid_density.png)

![fT against gm/ID](gmid_ft.png)

![gm/gds against gm/ID](gmid_gain.png)

The figures in the next table are printed by the same run. gm/ID is read at three current
densities, and fT and gm/gds are taken over the plotted part of each curve.

| device | L (um) | highest gm/ID (1/V) | gm/ID at 10 nA/um | at 1 uA/um | at 10 uA/um | highest fT | gm/gds |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 24.6 | 24.1 | 20.3 | 14.0 | 55.6 GHz | 6 to 24.7 |
| nfet_01v8 | 0.5 | 26.9 | 25.1 | 19.0 | 9.3 | 11.6 GHz | 7.53 to 143 |
| nfet_01v8 | 1 | 27.7 | 25.2 | 16.8 | 6.7 | 3.68 GHz | 5.58 to 173 |
| nfet_01v8 | 2 | 26.8 | 24.2 | 14.3 | 4.5 | 1.06 GHz | 4.04 to 204 |
| nfet_01v8 | 8 | 27.0 | 23.1 | 7.5 | 2.1 | 74 MHz | 3.5 to 402 |
| pfet_01v8 | 0.15 | 24.7 | 14.1 | 14.3 | 7.5 | 25.4 GHz | 2.9 to 8.4 |
| pfet_01v8 | 0.5 | 30.3 | 18.1 | 13.0 | 4.8 | 4.21 GHz | 16.1 to 169 |
| pfet_01v8 | 1 | 30.2 | 17.7 | 10.5 | 3.5 | 1.21 GHz | 28.6 to 743 |
| pfet_01v8 | 2 | 30.5 | 17.5 | 7.8 | not reached | 310 MHz | 53.1 to 1190 |
| pfet_01v8 | 8 | 29.0 | 16.9 | 3.9 | not reached | 19.8 MHz | 211 to 3514 |

In weak inversion the nfet reaches 27 to 28 1/V for L of 0.5 um and more, and 24.6 1/V at
0.15 um. The pfet reaches 29 to 30.5 1/V for the same lengths, but its density plot shows a
shoulder at about 17 1/V for every L from 0.5 to 8 um. At L = 0.5, 2 and 8 um its gm/ID even
rises slightly with VSG somewhere between VSG = 0.87 and 0.97 V (from 17.46 to 17.50 1/V
between 0.91 and 0.95 V at L = 2 um), while at L = 1 um it only flattens. This is a hump in
the model's current, and the gain plot shows it as a step in gm/gds at the same gm/ID. At
L = 0.15 um the hump is larger and lower (14.08 to 15.21 1/V between VSG = 0.41 and 0.62 V),
and the pfet already carries 1e-11 A/um at VSG = 0. `at_gmid` refuses a gm/ID that a hump
makes ambiguous, so you should pick an inversion level clear of it or look up the point by
VGS. The pfet at L = 2 and 8 um stays below 10 uA/um up to VSG = 1.8 V.

The inversion level moves strongly with temperature. The section Highest gm/ID of the table
printed by `rotor-trim headroom` (run as
`PYTHONPATH=src .venv/bin/python -m rotor_trim headroom --tables build/gmid` at commit 6b9633a
on 2026-12-24) gives, at VDS = 0.9 V and VSB = 0 over the whole VGS column:

| device | L (um) | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|---|
| nfet_01v8 | 0.5 | 34.7 | 26.9 | 20.3 |
| nfet_01v8 | 1 | 35.7 | 27.7 | 20.8 |
| nfet_01v8 | 2 | 34.5 | 26.8 | 20.1 |
| pfet_01v8 | 0.5 | 39.5 | 30.7 | 23.1 |
| pfet_01v8 | 1 | 39.5 | 30.7 | 23.1 |
| pfet_01v8 | 2 | 40.4 | 31.3 | 23.6 |

The nfet at 125 C therefore peaks near gm/ID = 20 1/V, and an nfet gm/ID above about 20 1/V that
is chosen at 27 C can't be reached at the hot corner.

## Build time

The times below are wall-clock times of a build of all 18 tables from an empty build/gmid
on an 8-core AMD EPYC host, with .venv already made. The 2-core run is held to two cores
with taskset, which the command reads as its core count. Both used about 180 s of CPU
time. A second `make gmid` on built tables took 1.6 s. The 18 tables take 213 MB in
build/gmid.

| cores | command | seconds | commit | date |
|---|---|---|---|---|
| 8 | `rm -rf build/gmid; time make gmid` | 31.7 | 6b9633a | 2026-12-24 |
| 2 | `rm -rf build/gmid; time taskset -c 0,1 make gmid` | 92.2 | 6b9633a | 2026-12-24 |
