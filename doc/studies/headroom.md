# Headroom of nfet_01v8 and pfet_01v8

The tables give the gate-source voltage and the saturation voltage, both in mV, that each
core device needs at four inversion levels. They are read from the gm/ID tables at
VDS = 0.9 V and VSB = 0 V, at the three corners that bound the headroom of the
block: tt at -40 C, where the thresholds are highest, ss at 27 C and tt at 125 C. For the
pfet every voltage is a magnitude, so VGS is its VSG. VDsat is the model's own vdsat, which
lies below the square-law estimate 2/(gm/ID) in moderate and weak inversion. A value marked
* lies where the drain current is below 1 nA/um. gm/ID barely changes with VGS there, so
a small change of gm/ID moves VGS by tens of mV and the value is a poor guide to headroom.

You regenerate this file with `make headroom`, which runs `rotor-trim headroom --tables build/gmid`.
This copy was made at commit 7836eb9 on 2026-12-24, from tables
that ngspice-45 built from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.

## nfet_01v8

| L (um) | gm/ID (1/V) | VGS tt -40 C | VDsat tt -40 C | VGS ss 27 C | VDsat ss 27 C | VGS tt 125 C | VDsat tt 125 C |
|---|---|---|---|---|---|---|---|
| 0.5 | 5 | 1032 | 237 | 1000 | 271 | 920 | 310 |
| 0.5 | 8 | 905 | 171 | 868 | 192 | 787 | 218 |
| 0.5 | 13 | 805 | 113 | 761 | 123 | 659 | 130 |
| 0.5 | 20 | 717 | 66 | 647 | 65 | 181* | 54* |
| 1 | 5 | 1010 | 270 | 972 | 293 | 889 | 320 |
| 1 | 8 | 874 | 187 | 836 | 202 | 756 | 222 |
| 1 | 13 | 771 | 120 | 728 | 128 | 631 | 132 |
| 1 | 20 | 685 | 69 | 619 | 67 | 272 | 54 |
| 2 | 5 | 992 | 295 | 945 | 312 | 858 | 335 |
| 2 | 8 | 853 | 197 | 814 | 214 | 729 | 234 |
| 2 | 13 | 756 | 127 | 713 | 136 | 605 | 138 |
| 2 | 20 | 681 | 76 | 611 | 72 | 84* | 51* |

## pfet_01v8

| L (um) | gm/ID (1/V) | VGS tt -40 C | VDsat tt -40 C | VGS ss 27 C | VDsat ss 27 C | VGS tt 125 C | VDsat tt 125 C |
|---|---|---|---|---|---|---|---|
| 0.5 | 5 | 1454 | 334 | 1350 | 339 | 1158 | 342 |
| 0.5 | 8 | 1312 | 219 | 1201 | 220 | 995 | 216 |
| 0.5 | 13 | 1205 | 135 | 1074 | 126 | 806 | 103 |
| 0.5 | 20 | 1105 | 71 | 739 | 44 | 475 | 58 |
| 1 | 5 | 1485 | 340 | 1390 | 347 | 1217 | 351 |
| 1 | 8 | 1341 | 221 | 1238 | 223 | 1050 | 220 |
| 1 | 13 | 1233 | 135 | 1110 | 127 | 865 | 105 |
| 1 | 20 | 1133 | 71 | 786 | 44 | 539 | 58 |
| 2 | 5 | 1507 | 331 | 1408 | 336 | 1233 | 336 |
| 2 | 8 | 1360 | 213 | 1255 | 214 | 1067 | 209 |
| 2 | 13 | 1253 | 130 | 1128 | 122 | 881 | 100 |
| 2 | 20 | 1157 | 69 | 789* | 42* | 550* | 55* |

## Highest gm/ID

A gm/ID near the highest that a device reaches puts it deep in weak inversion, where VGS
moves fast with the inversion level. The highest gm/ID along VGS at the same VDS and VSB,
taken where the drain current is 1 nA/um or more, is:

| device | L (um) | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|---|
| nfet_01v8 | 0.5 | 33.3 | 26.2 | 19.9 |
| nfet_01v8 | 1 | 33.7 | 26.7 | 20.3 |
| nfet_01v8 | 2 | 32.7 | 25.7 | 19.4 |
| pfet_01v8 | 0.5 | 22.2 | 22.5 | 20.6 |
| pfet_01v8 | 1 | 21.8 | 21.2 | 20.0 |
| pfet_01v8 | 2 | 22.1 | 19.1 | 18.8 |
