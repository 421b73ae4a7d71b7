# Trim inputs

Each trim pin drives two inverters, and a one-finger nfet (W 4 um, L 4 um) on the IBIAS diode's
gate pulls it low. The table gives, at the five corners, the pin voltage at which the buffered
bit crosses half the supply while TA0 is swept from 0 V to VDD, the pin current at VDD (the
pull-down) and the greatest pin current over the sweep. An open TA0 is then tied to VDD through
180 MOhm (10 nA into a grounded pin) as a leak, because a DC run would pull an open node to
ground through gmin alone. Its voltage is given with the IBIAS current and without it.

| corner | threshold (V) | pin current at VDD (nA) | greatest pin current (nA) | open pin with the leak (V) | its buffered bit (V) | open pin with the leak, no IBIAS (V) |
|---|---|---|---|---|---|---|
| tt | 0.883 | 94.8 | 94.8 | 0.0038 | 0.0000 | 1.800 |
| ss | 0.896 | 94.6 | 94.6 | 0.0039 | 0.0000 | 1.800 |
| ff | 0.873 | 95.0 | 95.0 | 0.0038 | 0.0000 | 1.800 |
| tt_cold | 0.855 | 96.9 | 96.9 | 0.0032 | 0.0000 | 1.800 |
| tt_hot | 0.927 | 93.0 | 93.0 | 0.0047 | 0.0001 | 1.794 |

Made by `PYTHONPATH=src .venv/bin/python doc/studies/trim_inputs.py` at commit eca52fb with uncommitted changes on 2026-12-25, with the block netlist and the arrays of build/netlists, the kit's
combined models (sky130.lib.spice) and ngspice, one thread a run.
