# Op bench against second simulations

Made by `PYTHONPATH=src .venv/bin/python doc/studies/op_bench.py build/design.toml --netlist build/netlists/cccta.spice` at commit eca52fb on 2026-12-25, at tt 27 C and 1.8 V with the design's tt codes (IA 12, IB 13). Each figure of the op bench is set against a simulation that reaches it another way. The runs are in build/studies/op_bench. The design file's first line reads: "rotor-trim design, written by rotor-trim size from specs/cccta.toml".

## Supply current

The op bench adds the currents into VDD and IBIAS and every current flowing into a signal or trim pin. The second simulation adds the drain currents of every transistor whose source sits on VSS (237 devices, arrays, trim inputs and switches included) and the currents that leave through Z, OP and ON. They must agree within 0.5 %.

| figure | uA |
|---|---:|
| op.idd_ua | 268.764 |
| drain currents into VSS | 268.748 |
| leaving through Z | 0.0000 |
| leaving through OP | 0.0080 |
| leaving through ON | 0.0080 |
| sum of the branches | 268.764 |
| difference | +0.000 % |

## Saturation margin of one device

The device is trim_ib.ref0_mirror (pfet), the judged device with the largest VGS - VTH. Its margin is worked out again as VDS - (VGS - VTH) from the op-point values of the second simulation, so that a VDsat off by a factor of 2 or of the wrong sign shows. VDsat must lie within 40 % of VGS - VTH, which is wider than the long-channel ratio that BSIM4 applies, and both margins must have the same sign.

| quantity | V |
|---|---:|
| vgs | 1.2001 |
| vth | 0.9719 |
| vds | 0.9581 |
| vdsat (ngspice) | 0.2237 |
| VGS - VTH | 0.2282 |
| margin in the op bench | 0.7345 |
| VDS - (VGS - VTH) | 0.7300 |
| vdsat / (VGS - VTH) | 0.980 |

## Phase margin

The op bench breaks each loop inside the block netlist. The sizing's own deck (rotor_trim.loops.loop_deck, ideal bias sources) is run at the same 2 pF at X. The least margins must agree within 1 degree.

| loop | op bench (deg at MHz) | sizing deck (deg at MHz) |
|---|---:|---:|
| x_y | 59.91 at 61.8 | 59.73 at 62.3 |
| x_x | 61.69 at 48.4 | 61.60 at 48.9 |
| g_z | 70.81 at 387.5 | 69.32 at 409.8 |
| g_ref | 70.81 at 387.5 | 69.32 at 409.8 |
| least | 59.91 | 59.73 |

## Verdict

| comparison | result |
|---|---|
| idd | agrees |
| vdsat | agrees |
| margin | agrees |
