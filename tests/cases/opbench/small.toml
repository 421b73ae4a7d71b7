# Written by hand for tests/test_opbench.py: the design items that the op bench reads, for small.spice

[target]
vdd = 1.8
ref = 1.0
source_cap_pf = 2.0

[bias]
ibias_ua = 1.0

[trim.ia]
bits = 2
base = 1
reference_units = 1
code_tt = 1
code_ss = 2

[trim.ib]
bits = 2
base = 1
reference_units = 1
code_tt = 3
code_ss = 0

[[array]]
name = "trim_ia"
cell = "trim_ia_b5"
reference = "IAREF"
output = "ba"
pins = ["TA0", "TA1"]
bits = ["ta0", "ta1"]

[[array]]
name = "trim_ib"
cell = "trim_ib_b5"
reference = "IBREF"
output = "bb"
pins = ["TB0", "TB1"]
bits = ["tb0", "tb1"]

[[device]]
name = "x_fy"
stage = "core"
kind = "nfet"
drain = "xdy"
gate = "Y"
source = "xsy"
bulk = "VSS"
fingers = 1
finger_um = 4.0
l_um = 3.0

[[device]]
name = "x_ny"
stage = "core"
kind = "nfet"
drain = "xsy"
gate = "xdy"
source = "VSS"
bulk = "VSS"
fingers = 2
finger_um = 4.0
l_um = 0.5

[[device]]
name = "b_pay"
stage = "bias"
kind = "pfet"
drain = "xdy"
gate = "ba"
source = "VDD"
bulk = "VDD"
fingers = 1
finger_um = 4.0
l_um = 1.0
