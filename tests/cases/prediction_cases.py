"""Small designs and ngspice output for the prediction check"""

# One complete core device, predicted at tt, with the specification it names
SOURCED_DESIGN = """\
# rotor-trim design, written by rotor-trim size from specs/small.toml

[source]
spec = "specs/small.toml"

[target]
ref = 1.0
vdd = 1.8

[[device]]
name = "x_fy"
stage = "core"
kind = "nfet"
drain = "xdy"
gate = "Y"
source = "xsy"
bulk = "VSS"
fingers = 2
finger_um = 4.0
l_um = 3.0

[prediction.tt]
rx_kohm = 2.6
gm_ma_v = 0.96
ia_ua = 7.8
ib_ua = 14.2
nl_op_pct = 0.3
nl_on_pct = 0.4
op_standing_ua = 0.0
on_standing_ua = 0.0

[prediction.tt.current_ua]
x_fy = 7.8
"""

# What the deck prints for that design, every figure on its prediction
SOURCED_OUTPUT = """\
current x_fy 7.8e-06
figure rx_ohm 2600
figure izix 0.997
figure gm_op_s 9.6e-04
figure gm_on_s 9.6e-04
figure op_standing_a 0
figure on_standing_a 0
figure done 1
"""
