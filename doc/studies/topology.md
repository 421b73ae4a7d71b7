# Topology study

The block uses the "fvf" topology: the x stage and the transconductor are both nfet class-AB
pairs on flipped voltage followers, sized by `rotor_trim.sizing`. This page sets it against
two other candidates with the same targets (Rx 2.6 kOhm, gm 0.96 mA/V, REF 1.0 V, 1.8 V),
so that the choice in the design description rests on figures.

| candidate | x stage | transconductor |
|---|---|---|
| plain | nfet pair with tail IA (Rx = 2/((gm/ID) IA)); both drains folded into nfet diodes by pfet sources of IA, an inverting leg, and nfet copies into X and Z, each output with a pfet source of IA | one nfet pair with tail IB for each of OP and ON, a pfet diode and copy on each (two class-A outputs, gm = (gm/ID) IB/2 each) |
| shared | as plain | one nfet pair (L = 0.15 or 0.18 um) with tail IB, pfet diodes on both drains, pfet copies into OP and ON and, through two nfet legs, nfet copies out of OP and ON |
| fvf | follower loops on Y and X, signal device split 1:1 between X and Z | follower loops on Z and REF, signal devices split 3:1, pfet diodes and widened copies (class AB) |

The fvf figures are the design's own (`sizing.size` on specs/cccta.toml). The plain and
shared figures come from table models in doc/studies/topology.py that use the same gm/ID
tables and helpers. Their sizing follows the same rules:

- The x stage pair runs at gm/ID 18 (L = 1 um). Its nfet mirrors (gm/ID 10, 8 or 6) and pfet
  sources (gm/ID 8 or 6) take the least gate area whose z offset is 0.8 uA or less at
  3 sigma and whose iz/ix bandwidth is 15 MHz or more. It came to 1295 um2 of gate.
- For each pair length, gm/ID is lowered in steps of 1 until the nonlinearity at tt -40 C,
  with IB trimmed there for gm = 0.96 mA/V, is 1 % or less (DR1). The length of least
  trimmed IB at tt 27 C is kept. plain came to L = 2 um at gm/ID 10, shared to
  L = 0.15 um at gm/ID 11 (one 4.5 um finger). Note that fvf was sized for 0.7 %, so the
  alternatives are held to a looser target.
- IA and IB are trimmed at the five corners and coded with the same arithmetic as the
  design. Bias diodes run at 1/8 of the tail they feed, so the arrays and bias branches of
  the alternatives cost little.

The nonlinearity is the largest deviation from the least-squares line over |slope| x 50 mV,
with vz swept over +-50 mV in 101 points. Each transconductor was also simulated once at
tt -40 C (ngspice-45, sky130.lib.spice section tt, one thread) at the same trimmed IB with
ideal tails or bias sources, OP and ON held at REF. The fvf deck holds the design's whole
core device list, one instance a finger, with ideal IB into gdp and gdn and IA into xdy and
xdx. The decks and their logs are written to build/topology.

You regenerate the figures with `PYTHONPATH=src .venv/bin/python doc/studies/topology.py`,
which takes about 6 minutes and prints the tables below. They were made at commit 94e38a3
on 2026-12-24.

## Supply current at tt 27 C

### plain

| line | uA |
|---|---|
| x stage: fold sources, leg source, X and Z sources (5 x IA) | 214.0 |
| OP pair, diode and copy side (tail IB) | 199.5 |
| ON pair, diode and copy side (tail IB) | 199.5 |
| IA array output, copy into the tail diode, copy into the source diode (3 x IA/8) | 16.0 |
| IB array output into the tail diode (IB/8) | 25.6 |
| IB array reference | 3.9 |
| IBIAS | 0.5 |
| **total** | 659.1 |

### shared

| line | uA |
|---|---|
| x stage: fold sources, leg source, X and Z sources (5 x IA) | 214.0 |
| pair into its two pfet diodes (tail IB) | 202.7 |
| pfet copies into the two leg diodes | 200.1 |
| pfet copies into OP and ON | 196.7 |
| IA array output, copy into the tail diode, copy into the source diode (3 x IA/8) | 16.0 |
| IB array output into the tail diode (IB/8) | 25.3 |
| IB array reference | 2.5 |
| IBIAS | 0.5 |
| **total** | 857.8 |

### fvf

| line | uA |
|---|---|
| x stage pfet diode and copies | 62.7 |
| transconductor pfet diodes and copies | 116.5 |
| IA into the two x-stage followers | 15.6 |
| IB into the two transconductor followers | 28.6 |
| IA array output (its pfet diode) | 7.8 |
| IB array output and its pfet diode | 28.6 |
| IB array reference | 2.0 |
| IBIAS | 1.1 |
| **total** | 263.0 |

## Headroom

### plain

VDS less VDsat (mV):

| device or pin | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| x_tail | 186 | 171 | 173 |
| x_m1 | 508 | 509 | 461 |
| x_m2 | 508 | 509 | 461 |
| x_p1, x_p2 | 733 | 641 | 535 |
| x_n1, x_n2 (diodes) | 640 | 601 | 519 |
| x_n2c | 640 | 601 | 519 |
| x_pu | 733 | 641 | 535 |
| x_n3 (diode) | 640 | 601 | 519 |
| x_n1x, x_n1z | 799 | 724 | 612 |
| x_n3x, x_n3z | 799 | 724 | 612 |
| x_px, x_pz | 574 | 518 | 442 |
| op_tail, on_tail | 119 | 69 | 18 |
| op_m1, on_m1 | 267 | 281 | 320 |
| op_m2, on_m2 | 672 | 630 | 542 |
| op_dp, on_dp (diodes) | 1069 | 969 | 786 |
| op_cp, on_cp | 665 | 621 | 564 |
| IA array output (node ba) | 298 | 369 | 503 |
| IB array output (node bnb) | 440 | 456 | 519 |

| node | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| xs | 0.268 | 0.281 | 0.324 |
| xd1 | 0.841 | 0.878 | 0.907 |
| xd2 | 0.841 | 0.878 | 0.907 |
| xu | 0.841 | 0.878 | 0.907 |
| X | 1.000 | 1.000 | 1.000 |
| Z | 1.000 | 1.000 | 1.000 |
| op_s | 0.199 | 0.184 | 0.184 |
| op_d | 0.595 | 0.652 | 0.778 |
| OP | 1.000 | 1.000 | 1.000 |
| on_s | 0.199 | 0.184 | 0.184 |
| on_d | 0.595 | 0.652 | 0.778 |
| ON | 1.000 | 1.000 | 1.000 |

### shared

VDS less VDsat (mV):

| device or pin | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| x_tail | 186 | 171 | 173 |
| x_m1 | 508 | 509 | 461 |
| x_m2 | 508 | 509 | 461 |
| x_p1, x_p2 | 733 | 641 | 535 |
| x_n1, x_n2 (diodes) | 640 | 601 | 519 |
| x_n2c | 640 | 601 | 519 |
| x_pu | 733 | 641 | 535 |
| x_n3 (diode) | 640 | 601 | 519 |
| x_n1x, x_n1z | 799 | 724 | 612 |
| x_n3x, x_n3z | 799 | 724 | 612 |
| x_px, x_pz | 574 | 518 | 442 |
| s_tail | 32 | -20 | -22 |
| s_m1, s_m2 | 360 | 412 | 482 |
| s_d1p, s_d2p (diodes) | 1074 | 971 | 784 |
| s_c1op, s_c2on | 649 | 613 | 568 |
| s_c1l, s_c2l | 827 | 778 | 748 |
| s_n1, s_n2 (diodes) | 699 | 665 | 578 |
| s_n2op, s_n1on | 876 | 829 | 758 |
| IA array output (node ba) | 298 | 369 | 503 |
| IB array output (node bnb) | 449 | 456 | 516 |

| node | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| xs | 0.268 | 0.281 | 0.324 |
| xd1 | 0.841 | 0.878 | 0.907 |
| xd2 | 0.841 | 0.878 | 0.907 |
| xu | 0.841 | 0.878 | 0.907 |
| X | 1.000 | 1.000 | 1.000 |
| Z | 1.000 | 1.000 | 1.000 |
| s_s | 0.122 | 0.105 | 0.146 |
| s_d1 | 0.574 | 0.641 | 0.783 |
| s_d2 | 0.574 | 0.641 | 0.783 |
| s_l1 | 0.822 | 0.835 | 0.820 |
| s_l2 | 0.822 | 0.835 | 0.820 |
| OP | 1.000 | 1.000 | 1.000 |
| ON | 1.000 | 1.000 | 1.000 |

### fvf

VDS less VDsat (mV):

| device or pin | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| x_fy | 393 | 347 | 223 |
| x_ny | 160 | 129 | 98 |
| x_ma_x | 660 | 619 | 533 |
| x_ma_z | 660 | 619 | 532 |
| x_fx | 392 | 346 | 221 |
| x_nx | 160 | 130 | 100 |
| x_mb | 207 | 223 | 242 |
| g_fp | 432 | 398 | 285 |
| g_np | 120 | 75 | 34 |
| g_mn_out | 688 | 653 | 573 |
| g_mn_fb | 296 | 325 | 384 |
| g_fn | 432 | 398 | 285 |
| g_nn | 120 | 75 | 34 |
| g_mp_out | 688 | 653 | 573 |
| g_mp_fb | 296 | 325 | 384 |
| x_px | 670 | 631 | 572 |
| x_pz | 670 | 631 | 573 |
| g_cp | 675 | 637 | 589 |
| g_cn | 675 | 637 | 589 |
| IA array output | 304 | 371 | 495 |
| b_pay | 959 | 933 | 923 |
| b_pax | 960 | 934 | 925 |
| IB array output | 446 | 445 | 477 |
| b_nbc | 514 | 542 | 618 |
| b_pbp | 943 | 907 | 894 |
| b_pbn | 943 | 907 | 894 |
| b_nref | 230 | 217 | 199 |

| node | tt -40 C | ss 27 C | tt 125 C |
|---|---|---|---|
| xsy | 0.233 | 0.231 | 0.248 |
| xdy | 0.733 | 0.728 | 0.691 |
| xsx | 0.233 | 0.231 | 0.249 |
| xdx | 0.732 | 0.727 | 0.689 |
| xpd | 0.547 | 0.604 | 0.709 |
| X | 1.000 | 1.000 | 1.001 |
| gsp | 0.199 | 0.188 | 0.199 |
| gdp | 0.744 | 0.745 | 0.712 |
| gsn | 0.199 | 0.188 | 0.199 |
| gdn | 0.744 | 0.745 | 0.712 |
| gpp | 0.609 | 0.673 | 0.811 |
| gpn | 0.609 | 0.673 | 0.811 |

## Nonlinearity at tt -40 C after trim

| candidate | IB (uA) | gm io+ table / ngspice (mA/V) | NL io+ table (%) | NL io+ ngspice (%) | NL io- table (%) | NL io- ngspice (%) |
|---|---|---|---|---|---|---|
| plain | 153.1 | 0.962 / 0.968 | 0.866 | 0.838 | 0.875 | 0.890 |
| shared | 171.4 | 0.938 / 0.951 | 0.658 | 0.681 | 0.859 | 0.881 |
| fvf | 11.5 | 0.974 / 0.970 | 0.370 | 0.333 | 0.297 | 0.294 |

## z offset and bandwidth at tt 27 C

| candidate | 3 sigma (uA) | devices counted | Rx (kOhm) | iz/ix -3 dB (MHz) |
|---|---|---|---|---|
| plain | 0.78 | x_n1x / x_n1z, x_n3x / x_n3z, x_px / x_pz | 2.581 | 22.0 |
| shared | 0.78 | x_n1x / x_n1z, x_n3x / x_n3z, x_px / x_pz | 2.581 | 22.0 |
| fvf | 0.74 | x_ma_x / x_ma_z, x_px / x_pz | 2.597 | 20.3 |
The z offset counts the devices that split the signal between X and Z, because with X open
every device ahead of the split only moves VX. For plain and shared these are the X and Z
copies of the two nfet folds and the two pfet output sources (x_n1x / x_n1z,
x_n3x / x_n3z, x_px / x_pz). For fvf they are the two halves of the X signal device and the
two pfet copies. The pair offset of the x stage moves VX, not iz, so it is not counted.

## Comparison

| budget | plain | shared | fvf |
|---|---|---|---|
| supply current at tt, 300 uA | 659 uA, missed | 858 uA, missed | 263 uA, met |
| nonlinearity at tt -40 C, worse output, 1 % (table / ngspice) | 0.88 / 0.89 %, met narrowly | 0.86 / 0.88 %, met | 0.37 / 0.33 %, met |
| z offset 3 sigma, 0.8 uA target | 0.78 uA | 0.78 uA | 0.74 uA |
| iz/ix bandwidth, 10 MHz | 22.0 MHz | 22.0 MHz | 20.3 MHz |
| least headroom margin at tt -40, ss, tt 125 C | 18 mV (tails at tt 125 C) | -22 mV, the tail leaves saturation at ss and tt 125 C | 34 mV (follower shunts at tt 125 C) |

fvf is chosen because it is the only candidate that meets the supply-current row, and it
does so with 37 uA to spare. plain misses by more than 2x. Its two class-A transconductors
alone take 399 uA at tt, above 300 uA before the x stage is counted. shared misses by more,
because one pair serving both outputs through copies needs the pair, the two legs and the
two output copies, each at about IB, and linearity at L = 0.15 um still holds gm/ID to 11
(IB = 205 uA at tt). The folded x stage of both alternatives takes 5 IA (214 uA) on its own,
where the fvf x stage takes 78 uA. Offset and bandwidth do not separate the candidates,
since each was sized to the same offset target. shared also puts its short pair at
VGS of about 0.9 V, which leaves its tail out of saturation at ss and tt 125 C.

The models leave out the output resistance of ideal tails and pfet sources (the alternatives'
tails are sized for headroom only, and the fvf follower sources are ideal in the deck),
extraction, junction capacitance (the poles use cgg only), mismatch other than the listed
pairs, the systematic VDS term of every mirror outside the listed output devices, and any
transient or stability check of the follower loops. The headroom tables are at vz = 0 with X
at REF, and the alternatives' x stage is not simulated in ngspice. The nonlinearity of the
fvf design's own prediction is 0.375 % (io+) and 0.262 % (io-) at tt -40 C. It uses 21 points
and the coded IB of 11.24 uA, where the table above uses 101 points and the exactly
trimmed IB of 11.5 uA.
