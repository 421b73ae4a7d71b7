# IB over the process and temperature crossings

The transconductor's trim must find an IB that gives the target gm at every process and
temperature that the specification allows. This study shows which combination needs the
least and the most IB. One nfet_01v8 pair device (W 20 um in 4 fingers, L 1 um, VDS 0.9 V,
source on the bulk) is swept in VGS, and the drain current at which its gm reaches
0.96 mA/V is read off. IB is twice that current.

| process | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 148.6 uA (0.762) | 195.2 uA (1.000) | 271.6 uA (1.392) |
| ss | 150.8 uA (0.773) | 199.0 uA (1.020) | 279.4 uA (1.432) |
| ff | 146.6 uA (0.751) | 191.5 uA (0.981) | 264.4 uA (1.355) |

The ratio in brackets is taken to tt at 27 C. Temperature moves IB far more than process
for this device, and both effects add at the extremes. The least IB is needed at ff and
-40 C and the most at ss and 125 C, a span of 1.906x against 1.827x over the five corners
of the specification. The crossings ss at -40 C and ff at 125 C lie inside that span, so
they do not bound the trim range or the linearity margin. `make crossings` must therefore
run all four crossings of ss and ff with -40 and 125 C.

The swept figure is checked at tt and 27 C against the model's own gm in an operating
point at the found gate voltage (deck crossings_gm_op.sp.in), which gave 0.9637 mA/V
against the 0.96 mA/V target and the same drain current.

The table was made by `python3 doc/studies/crossings_gm.py` (deck crossings_gm.sp.in,
ngspice 45, sky130A combined models) at commit 8712de9 on 2026-12-24.
