# Fixture of the op bench tests: build/design.toml of commit 6a99075 with the bias, input and array items of issue 15 added by hand

[source]
spec = "specs/cccta.toml"

[target]
rx_kohm = 2.6
gm_ma_v = 0.96
source_cap_pf = 2.0
vdd = 1.8
ref = 1.0
bits = 5

[topology]
name = "fvf"
x_gm_id = 12.0
g_gm_id = 14.0
follower_ratio = 5
output_share = 0.75

[bias]
ibias_ua = 1.0
ia_reference_ua = 1.125
ib_reference_ua = 2.0625

[trim.ia]
bits = 5
base = 16
lsb_ua = 0.28125
span = 2.9375
reference_units = 4
code_tt = 12
code_ss = 12
code_ff = 12
code_tt_cold = 6
code_tt_hot = 23
code_ss_cold = 6
code_ss_hot = 23
code_ff_cold = 5
code_ff_hot = 22
needed_tt_ua = 7.781625
needed_ss_ua = 7.911476
needed_ff_ua = 7.663856
needed_tt_cold_ua = 6.051701
needed_tt_hot_ua = 10.760522
needed_ss_cold_ua = 6.144017
needed_ss_hot_ua = 10.970286
needed_ff_cold_ua = 5.970895
needed_ff_hot_ua = 10.55606
lsb_tt_ua = 0.28125
lsb_ss_ua = 0.28125
lsb_ff_ua = 0.28125
lsb_tt_cold_ua = 0.28125
lsb_tt_hot_ua = 0.28125
lsb_ss_cold_ua = 0.28125
lsb_ss_hot_ua = 0.28125
lsb_ff_cold_ua = 0.28125
lsb_ff_hot_ua = 0.28125

[trim.ib]
bits = 5
base = 16
lsb_ua = 0.515625
span = 2.9375
reference_units = 4
code_tt = 12
code_ss = 13
code_ff = 11
code_tt_cold = 6
code_tt_hot = 23
code_ss_cold = 6
code_ss_hot = 23
code_ff_cold = 6
code_ff_hot = 22
needed_tt_ua = 14.403015
needed_ss_ua = 15.0048
needed_ff_ua = 13.828221
needed_tt_cold_ua = 11.503612
needed_tt_hot_ua = 20.063011
needed_ss_cold_ua = 11.358412
needed_ss_hot_ua = 19.897521
needed_ff_cold_ua = 11.003221
needed_ff_hot_ua = 19.346749
lsb_tt_ua = 0.515625
lsb_ss_ua = 0.515625
lsb_ff_ua = 0.515625
lsb_tt_cold_ua = 0.515625
lsb_tt_hot_ua = 0.515625
lsb_ss_cold_ua = 0.515625
lsb_ss_hot_ua = 0.515625
lsb_ff_cold_ua = 0.515625
lsb_ff_hot_ua = 0.515625

[input]
cell = "trim_input"
pulldown_finger_um = 4.0
pulldown_l_um = 4.0
inverter_nfet_w_um = 0.42
inverter_pfet_w_um = 0.84
inverter_l_um = 0.15
pulldown_ua = 0.0625

[[array]]
name = "trim_ia"
cell = "trim_ia_b5"
reference = "IAREF"
output = "ba"
pins = ["TA0", "TA1", "TA2", "TA3", "TA4"]
bits = ["ta0", "ta1", "ta2", "ta3", "ta4"]

[[array]]
name = "trim_ib"
cell = "trim_ib_b5"
reference = "IBREF"
output = "bb"
pins = ["TB0", "TB1", "TB2", "TB3", "TB4"]
bits = ["tb0", "tb1", "tb2", "tb3", "tb4"]

[compensation]
model = "cap_mim_m3_1"
side_um = 8.0
value_ff = 132.845
margin_target_deg = 55.0
source_cap_least_pf = 1.5
source_cap_most_pf = 6.0
least_margin_deg = 55.846619
least_margin_at = "x_y ss_cold 1.5 pF"
tried = "5 um 37.8 deg, 6 um 46.0 deg, 7 um 51.8 deg, 8 um 55.8 deg"

[[capacitor]]
name = "x_cy"
model = "cap_mim_m3_1"
top = "xdy"
bottom = "xsy"
w_um = 8.0
l_um = 8.0
count = 1
value_ff = 132.845
role = "compensation, gate to drain of x_ny"

[[capacitor]]
name = "x_cx"
model = "cap_mim_m3_1"
top = "xdx"
bottom = "xsx"
w_um = 8.0
l_um = 8.0
count = 1
value_ff = 132.845
role = "compensation, gate to drain of x_nx"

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
role = "follower on Y"

[[device]]
name = "x_fx"
stage = "core"
kind = "nfet"
drain = "xdx"
gate = "X"
source = "xsx"
bulk = "VSS"
fingers = 2
finger_um = 4.0
l_um = 3.0
role = "follower on X"

[[device]]
name = "x_ny"
stage = "core"
kind = "nfet"
drain = "xsy"
gate = "xdy"
source = "VSS"
bulk = "VSS"
fingers = 4
finger_um = 4.0
l_um = 0.5
role = "shunt of the Y follower"

[[device]]
name = "x_nx"
stage = "core"
kind = "nfet"
drain = "xsx"
gate = "xdx"
source = "VSS"
bulk = "VSS"
fingers = 4
finger_um = 4.0
l_um = 0.5
role = "shunt of the X follower"

[[device]]
name = "x_ma_x"
stage = "core"
kind = "nfet"
drain = "X"
gate = "X"
source = "xsy"
bulk = "VSS"
fingers = 4
finger_um = 4.0
l_um = 3.0
role = "signal device from X, half to X"

[[device]]
name = "x_ma_z"
stage = "core"
kind = "nfet"
drain = "Z"
gate = "X"
source = "xsy"
bulk = "VSS"
fingers = 4
finger_um = 4.0
l_um = 3.0
role = "signal device from X, half to Z"

[[device]]
name = "x_mb"
stage = "core"
kind = "nfet"
drain = "xpd"
gate = "Y"
source = "xsx"
bulk = "VSS"
fingers = 8
finger_um = 4.0
l_um = 3.0
role = "signal device from Y"

[[device]]
name = "x_pd"
stage = "core"
kind = "pfet"
drain = "xpd"
gate = "xpd"
source = "VDD"
bulk = "VDD"
fingers = 14
finger_um = 4.0
l_um = 2.0
role = "pfet diode of the Y signal device"

[[device]]
name = "x_px"
stage = "core"
kind = "pfet"
drain = "X"
gate = "xpd"
source = "VDD"
bulk = "VDD"
fingers = 7
finger_um = 4.121
l_um = 2.0
role = "pfet copy into X"

[[device]]
name = "x_pz"
stage = "core"
kind = "pfet"
drain = "Z"
gate = "xpd"
source = "VDD"
bulk = "VDD"
fingers = 7
finger_um = 4.121
l_um = 2.0
role = "pfet copy into Z"

[[device]]
name = "g_fp"
stage = "core"
kind = "nfet"
drain = "gdp"
gate = "Z"
source = "gsp"
bulk = "VSS"
fingers = 1
finger_um = 4.0
l_um = 1.0
role = "follower on Z"

[[device]]
name = "g_fn"
stage = "core"
kind = "nfet"
drain = "gdn"
gate = "REF"
source = "gsn"
bulk = "VSS"
fingers = 1
finger_um = 4.0
l_um = 1.0
role = "follower on REF"

[[device]]
name = "g_np"
stage = "core"
kind = "nfet"
drain = "gsp"
gate = "gdp"
source = "VSS"
bulk = "VSS"
fingers = 5
finger_um = 4.0
l_um = 0.5
role = "shunt of the Z follower"

[[device]]
name = "g_nn"
stage = "core"
kind = "nfet"
drain = "gsn"
gate = "gdn"
source = "VSS"
bulk = "VSS"
fingers = 5
finger_um = 4.0
l_um = 0.5
role = "shunt of the REF follower"

[[device]]
name = "g_mp_out"
stage = "core"
kind = "nfet"
drain = "OP"
gate = "Z"
source = "gsn"
bulk = "VSS"
fingers = 3
finger_um = 4.0
l_um = 1.0
role = "signal device from Z, into OP"

[[device]]
name = "g_mp_fb"
stage = "core"
kind = "nfet"
drain = "gpp"
gate = "Z"
source = "gsn"
bulk = "VSS"
fingers = 1
finger_um = 4.0
l_um = 1.0
role = "signal device from Z, into its pfet diode"

[[device]]
name = "g_mn_out"
stage = "core"
kind = "nfet"
drain = "ON"
gate = "REF"
source = "gsp"
bulk = "VSS"
fingers = 3
finger_um = 4.0
l_um = 1.0
role = "signal device from REF, into ON"

[[device]]
name = "g_mn_fb"
stage = "core"
kind = "nfet"
drain = "gpn"
gate = "REF"
source = "gsp"
bulk = "VSS"
fingers = 1
finger_um = 4.0
l_um = 1.0
role = "signal device from REF, into its pfet diode"

[[device]]
name = "g_dp"
stage = "core"
kind = "pfet"
drain = "gpp"
gate = "gpp"
source = "VDD"
bulk = "VDD"
fingers = 8
finger_um = 4.0
l_um = 0.5
role = "pfet diode fed from Z"

[[device]]
name = "g_dn"
stage = "core"
kind = "pfet"
drain = "gpn"
gate = "gpn"
source = "VDD"
bulk = "VDD"
fingers = 8
finger_um = 4.0
l_um = 0.5
role = "pfet diode fed from REF"

[[device]]
name = "g_cp"
stage = "core"
kind = "pfet"
drain = "ON"
gate = "gpp"
source = "VDD"
bulk = "VDD"
fingers = 25
finger_um = 4.0
l_um = 0.5
role = "pfet copy into ON"

[[device]]
name = "g_cn"
stage = "core"
kind = "pfet"
drain = "OP"
gate = "gpn"
source = "VDD"
bulk = "VDD"
fingers = 25
finger_um = 4.0
l_um = 0.5
role = "pfet copy into OP"

[[device]]
name = "b_pa"
stage = "bias"
kind = "pfet"
drain = "ba"
gate = "ba"
source = "VDD"
bulk = "VDD"
fingers = 3
finger_um = 4.0
l_um = 1.0
role = "pfet diode fed by the IA array"

[[device]]
name = "b_pay"
stage = "bias"
kind = "pfet"
drain = "xdy"
gate = "ba"
source = "VDD"
bulk = "VDD"
fingers = 3
finger_um = 4.0
l_um = 1.0
role = "IA into the Y follower"

[[device]]
name = "b_pax"
stage = "bias"
kind = "pfet"
drain = "xdx"
gate = "ba"
source = "VDD"
bulk = "VDD"
fingers = 3
finger_um = 4.0
l_um = 1.0
role = "IA into the X follower"

[[device]]
name = "b_nb"
stage = "bias"
kind = "nfet"
drain = "bb"
gate = "bb"
source = "VSS"
bulk = "VSS"
fingers = 2
finger_um = 4.0
l_um = 1.0
role = "nfet diode fed by the IB array"

[[device]]
name = "b_nbc"
stage = "bias"
kind = "nfet"
drain = "bp"
gate = "bb"
source = "VSS"
bulk = "VSS"
fingers = 2
finger_um = 4.0
l_um = 1.0
role = "nfet copy that feeds the IB pfet diode"

[[device]]
name = "b_pb"
stage = "bias"
kind = "pfet"
drain = "bp"
gate = "bp"
source = "VDD"
bulk = "VDD"
fingers = 5
finger_um = 4.0
l_um = 1.0
role = "pfet diode of IB"

[[device]]
name = "b_pbp"
stage = "bias"
kind = "pfet"
drain = "gdp"
gate = "bp"
source = "VDD"
bulk = "VDD"
fingers = 5
finger_um = 4.0
l_um = 1.0
role = "IB into the Z follower"

[[device]]
name = "b_pbn"
stage = "bias"
kind = "pfet"
drain = "gdn"
gate = "bp"
source = "VDD"
bulk = "VDD"
fingers = 5
finger_um = 4.0
l_um = 1.0
role = "IB into the REF follower"

[[device]]
name = "b_nd"
stage = "bias"
kind = "nfet"
drain = "IBIAS"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
fingers = 16
finger_um = 4.0
l_um = 4.0
role = "IBIAS diode"

[[device]]
name = "b_nref"
stage = "bias"
kind = "nfet"
drain = "IBREF"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
fingers = 33
finger_um = 4.0
l_um = 4.0
role = "nfet mirror that pulls the IB array's reference"

[[device]]
name = "b_nra"
stage = "bias"
kind = "nfet"
drain = "bra"
gate = "IBIAS"
source = "VSS"
bulk = "VSS"
fingers = 18
finger_um = 4.0
l_um = 4.0
role = "pulls the IA reference from the pfet diode b_pra"

[[device]]
name = "b_pra"
stage = "bias"
kind = "pfet"
drain = "bra"
gate = "bra"
source = "VDD"
bulk = "VDD"
fingers = 4
finger_um = 4.0
l_um = 1.0
role = "pfet diode of the IA reference"

[[device]]
name = "b_prc"
stage = "bias"
kind = "pfet"
drain = "IAREF"
gate = "bra"
source = "VDD"
bulk = "VDD"
fingers = 4
finger_um = 4.0
l_um = 1.0
role = "sources the IA array's reference"

[prediction.tt]
ia_ua = 7.798322
ib_ua = 14.316289
rx_kohm = 2.596786
rx_model_kohm = 2.58456
x_gm_id = 12.283235
vx_v = 1.000001
gm_ma_v = 0.961942
gm_op_model_ma_v = 0.95287
gm_on_model_ma_v = 0.952028
g_gm_id = 10.985373
izix = 0.997081
mirror_pole_mhz = 42.755205
stage_cap_pf = 0.541508
bw_izix_mhz = 33.986379
peaking_izix_db = 0.516125
nl_op_pct = 0.197833
nl_on_pct = 0.233994
op_standing_ua = -0.012542
on_standing_ua = -0.012766
offset_z_3sigma_ua = 0.66942
offset_z_mean_ua = 0.000117
offset_z_ua = 0.669537
op_sigma_ua = 1.988697
on_sigma_ua = 1.988696
ia_pin_v = 0.685075
ib_pin_v = 0.693599
loop_x_y_margin_deg = 59.73175
loop_x_y_unity_mhz = 62.696082
loop_x_x_margin_deg = 61.607062
loop_x_x_unity_mhz = 49.147812
loop_g_z_margin_deg = 69.278827
loop_g_z_unity_mhz = 406.999889
loop_g_ref_margin_deg = 69.278827
loop_g_ref_unity_mhz = 406.999889

[prediction.tt.current_ua]
x_fy = 7.798322
x_fx = 7.798322
x_ny = 39.518611
x_nx = 38.779977
x_ma_x = 15.860145
x_ma_z = 15.860144
x_mb = 30.981655
x_pd = 30.981655
x_px = 15.860027
x_pz = 15.860027
g_fp = 14.316289
g_fn = 14.316289
g_np = 72.693479
g_nn = 72.693392
g_mn_out = 43.972471
g_mn_fb = 14.404719
g_mp_out = 43.972406
g_mp_fb = 14.404697
g_dp = 14.404697
g_dn = 14.404719
g_cp = 43.985061
g_cn = 43.985128

[prediction.tt.gm_id]
x_fy = 12.304664
x_ny = 15.366847
x_ma_x = 12.258612
x_ma_z = 12.258613
x_fx = 12.30437
x_nx = 15.454334
x_mb = 12.308445
g_fp = 11.011147
g_np = 13.4254
g_mn_out = 10.978563
g_mn_fb = 11.006145
g_fn = 11.011147
g_nn = 13.425407
g_mp_out = 10.97857
g_mp_fb = 11.006152
x_pd = 10.092676
g_dp = 15.435082
g_dn = 15.435079
x_px = 10.093836
x_pz = 10.093836
g_cp = 15.469852
g_cn = 15.469849

[prediction.tt.margin_v]
"x_fy" = 0.314056
"x_ny" = 0.144413
"x_ma_x" = 0.605853
"x_ma_z" = 0.605852
"x_fx" = 0.312844
"x_nx" = 0.145088
"x_mb" = 0.222464
"g_fp" = 0.374891
"g_np" = 0.087581
"g_mn_out" = 0.638683
"g_mn_fb" = 0.435864
"g_fn" = 0.374891
"g_nn" = 0.087581
"g_mp_out" = 0.638683
"g_mp_fb" = 0.435863
"x_px" = 0.632407
"x_pz" = 0.632408
"g_cp" = 0.706773
"g_cn" = 0.706773
"IA array output" = 0.385075
"b_pay" = 0.953437
"b_pax" = 0.954648
"IB array output" = 0.465401
"b_nbc" = 0.561729
"b_pbp" = 0.91985
"b_pbn" = 0.91985
"b_nref" = 0.217272

[prediction.tt.idd_ua]
"x stage pfet diode and copies" = 62.701708
"transconductor pfet diodes and copies" = 116.779606
"IA into the two x-stage followers" = 15.596644
"IB into the two transconductor followers" = 28.632579
"IA array output (its pfet diode)" = 7.798322
"IB array output and its pfet diode" = 28.632579
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 263.300668

[prediction.ss]
ia_ua = 7.798322
ib_ua = 14.827585
rx_kohm = 2.621288
rx_model_kohm = 2.554794
x_gm_id = 12.190444
vx_v = 0.999979
gm_ma_v = 0.968673
gm_op_model_ma_v = 0.959263
gm_on_model_ma_v = 0.958324
g_gm_id = 10.714826
izix = 0.997157
mirror_pole_mhz = 42.352549
stage_cap_pf = 0.54143
bw_izix_mhz = 33.667074
peaking_izix_db = 0.518249
nl_op_pct = 0.245767
nl_on_pct = 0.216618
op_standing_ua = 0.085467
on_standing_ua = 0.085206
offset_z_3sigma_ua = 0.663433
offset_z_mean_ua = 4.9e-05
offset_z_ua = 0.663482
op_sigma_ua = 2.010439
on_sigma_ua = 2.010441
ia_pin_v = 0.671245
ib_pin_v = 0.713556
loop_x_y_margin_deg = 59.684766
loop_x_y_unity_mhz = 62.020183
loop_x_x_margin_deg = 61.543589
loop_x_x_unity_mhz = 48.630439
loop_g_z_margin_deg = 69.783852
loop_g_z_unity_mhz = 396.45126
loop_g_ref_margin_deg = 69.783852
loop_g_ref_unity_mhz = 396.45126

[prediction.ss.current_ua]
x_fy = 7.798322
x_fx = 7.798322
x_ny = 39.459739
x_nx = 38.725578
x_ma_x = 15.8307
x_ma_z = 15.830717
x_mb = 30.927256
x_pd = 30.927256
x_px = 15.830674
x_pz = 15.830668
g_fp = 14.827585
g_fn = 14.827585
g_np = 75.097482
g_nn = 75.09764
g_mn_out = 45.414314
g_mn_fb = 14.855582
g_mp_out = 45.414433
g_mp_fb = 14.855622
g_dp = 14.855622
g_dn = 14.855582
g_cp = 45.329099
g_cn = 45.328978

[prediction.ss.gm_id]
x_fy = 12.209025
x_ny = 15.186261
x_ma_x = 12.166544
x_ma_z = 12.16654
x_fx = 12.208777
x_nx = 15.27348
x_mb = 12.214914
g_fp = 10.737782
g_np = 12.975316
g_mn_out = 10.70785
g_mn_fb = 10.736176
g_fn = 10.737781
g_nn = 12.975304
g_mp_out = 10.707838
g_mp_fb = 10.736163
x_pd = 10.023638
g_dp = 15.286029
g_dn = 15.286034
x_px = 10.024741
x_pz = 10.024741
g_cp = 15.320999
g_cn = 15.321005

[prediction.ss.margin_v]
"x_fy" = 0.346796
"x_ny" = 0.128987
"x_ma_x" = 0.618988
"x_ma_z" = 0.619009
"x_fx" = 0.345592
"x_nx" = 0.129658
"x_mb" = 0.223211
"g_fp" = 0.411784
"g_np" = 0.066607
"g_mn_out" = 0.652681
"g_mn_fb" = 0.431041
"g_fn" = 0.411784
"g_nn" = 0.066607
"g_mp_out" = 0.652681
"g_mp_fb" = 0.431041
"x_px" = 0.631145
"x_pz" = 0.631124
"g_cp" = 0.704709
"g_cn" = 0.704709
"IA array output" = 0.371245
"b_pay" = 0.932581
"b_pax" = 0.933803
"IB array output" = 0.445444
"b_nbc" = 0.542236
"b_pbp" = 0.893512
"b_pbn" = 0.893512
"b_nref" = 0.216841

[prediction.ss.idd_ua]
"x stage pfet diode and copies" = 62.588598
"transconductor pfet diodes and copies" = 120.369281
"IA into the two x-stage followers" = 15.596644
"IB into the two transconductor followers" = 29.655171
"IA array output (its pfet diode)" = 7.798322
"IB array output and its pfet diode" = 29.655171
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 268.822417

[prediction.ff]
ia_ua = 7.798322
ib_ua = 13.804993
rx_kohm = 2.573907
rx_model_kohm = 2.59491
x_gm_id = 12.368252
vx_v = 1.000025
gm_ma_v = 0.953927
gm_op_model_ma_v = 0.94516
gm_on_model_ma_v = 0.944413
g_gm_id = 11.25863
izix = 0.997027
mirror_pole_mhz = 43.153471
stage_cap_pf = 0.541696
bw_izix_mhz = 34.28936
peaking_izix_db = 0.514806
nl_op_pct = 0.188444
nl_on_pct = 0.176663
op_standing_ua = -0.113248
on_standing_ua = -0.113445
offset_z_3sigma_ua = 0.675257
offset_z_mean_ua = -7.7e-05
offset_z_ua = 0.675334
op_sigma_ua = 1.964673
on_sigma_ua = 1.964671
ia_pin_v = 0.69895
ib_pin_v = 0.673664
loop_x_y_margin_deg = 59.795258
loop_x_y_unity_mhz = 63.304612
loop_x_x_margin_deg = 61.675368
loop_x_x_unity_mhz = 49.604072
loop_g_z_margin_deg = 69.083589
loop_g_z_unity_mhz = 411.499813
loop_g_ref_margin_deg = 69.083589
loop_g_ref_unity_mhz = 411.499813

[prediction.ff.current_ua]
x_fy = 7.798322
x_fx = 7.798322
x_ny = 39.582022
x_nx = 38.83909
x_ma_x = 15.89186
x_ma_z = 15.89184
x_mb = 31.040768
x_pd = 31.040768
x_px = 15.891909
x_pz = 15.891916
g_fp = 13.804993
g_fn = 13.804993
g_np = 70.290737
g_nn = 70.290615
g_mn_out = 42.532282
g_mn_fb = 13.953462
g_mp_out = 42.53219
g_mp_fb = 13.953431
g_dp = 13.953431
g_dn = 13.953462
g_cp = 42.645536
g_cn = 42.64563

[prediction.ff.gm_id]
x_fy = 12.391693
x_ny = 15.539136
x_ma_x = 12.342917
x_ma_z = 12.342921
x_fx = 12.391344
x_nx = 15.627159
x_mb = 12.394191
g_fp = 11.286682
g_np = 13.833792
g_mn_out = 11.252063
g_mn_fb = 11.278629
g_fn = 11.286682
g_nn = 13.833801
g_mp_out = 11.252073
g_mp_fb = 11.278639
x_pd = 10.159125
g_dp = 15.574686
g_dn = 15.574681
x_px = 10.160338
x_pz = 10.160338
g_cp = 15.608795
g_cn = 15.60879

[prediction.ff.margin_v]
"x_fy" = 0.281437
"x_ny" = 0.159852
"x_ma_x" = 0.592733
"x_ma_z" = 0.592708
"x_fx" = 0.280216
"x_nx" = 0.160532
"x_mb" = 0.22172
"g_fp" = 0.338228
"g_np" = 0.108408
"g_mn_out" = 0.624668
"g_mn_fb" = 0.440782
"g_fn" = 0.338228
"g_nn" = 0.108408
"g_mp_out" = 0.624668
"g_mp_fb" = 0.440782
"x_px" = 0.633649
"x_pz" = 0.633674
"g_cp" = 0.708798
"g_cn" = 0.708798
"IA array output" = 0.39895
"b_pay" = 0.974229
"b_pax" = 0.97543
"IB array output" = 0.485336
"b_nbc" = 0.581223
"b_pbp" = 0.945933
"b_pbn" = 0.945933
"b_nref" = 0.217696

[prediction.ff.idd_ua]
"x stage pfet diode and copies" = 62.824593
"transconductor pfet diodes and copies" = 113.19806
"IA into the two x-stage followers" = 15.596644
"IB into the two transconductor followers" = 27.609987
"IA array output (its pfet diode)" = 7.798322
"IB array output and its pfet diode" = 27.609987
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 257.796823

[prediction.tt_cold]
ia_ua = 6.127253
ib_ua = 11.248513
rx_kohm = 2.580281
rx_model_kohm = 2.537825
x_gm_id = 15.79146
vx_v = 0.99962
gm_ma_v = 0.974445
gm_op_model_ma_v = 0.960605
gm_on_model_ma_v = 0.959424
g_gm_id = 14.201745
izix = 0.997322
mirror_pole_mhz = 42.065461
stage_cap_pf = 0.54986
bw_izix_mhz = 33.935967
peaking_izix_db = 0.555287
nl_op_pct = 0.370058
nl_on_pct = 0.210013
op_standing_ua = 1.074184
on_standing_ua = 1.073958
offset_z_3sigma_ua = 0.674095
offset_z_mean_ua = 0.000495
offset_z_ua = 0.674589
op_sigma_ua = 1.968918
on_sigma_ua = 1.968921
ia_pin_v = 0.604298
ib_pin_v = 0.71268
loop_x_y_margin_deg = 59.322312
loop_x_y_unity_mhz = 62.013877
loop_x_x_margin_deg = 61.281629
loop_x_x_unity_mhz = 48.400259
loop_g_z_margin_deg = 68.892625
loop_g_z_unity_mhz = 409.376794
loop_g_ref_margin_deg = 68.892625
loop_g_ref_unity_mhz = 409.376794

[prediction.tt_cold.current_ua]
x_fy = 6.127253
x_fx = 6.127253
x_ny = 30.944658
x_nx = 30.39394
x_ma_x = 12.408549
x_ma_z = 12.408856
x_mb = 24.266687
x_pd = 24.266687
x_px = 12.408455
x_pz = 12.408362
g_fp = 11.248513
g_fn = 11.248513
g_np = 56.9914
g_nn = 56.991597
g_mn_out = 34.579212
g_mn_fb = 11.163674
g_mp_out = 34.57936
g_mp_fb = 11.163724
g_dp = 11.163724
g_dn = 11.163674
g_cp = 33.505289
g_cn = 33.505141

[prediction.tt_cold.gm_id]
x_fy = 15.813998
x_ny = 18.996263
x_ma_x = 15.762764
x_ma_z = 15.762636
x_fx = 15.813898
x_nx = 19.070993
x_mb = 15.820874
g_fp = 14.252783
g_np = 16.994739
g_mn_out = 14.180187
g_mn_fb = 14.268568
g_fn = 14.252784
g_nn = 16.99472
g_mp_out = 14.180165
g_mp_fb = 14.268545
x_pd = 12.993136
g_dp = 19.650873
g_dn = 19.650891
x_px = 12.999526
x_pz = 12.999528
g_cp = 19.740473
g_cn = 19.740491

[prediction.tt_cold.margin_v]
"x_fy" = 0.39263
"x_ny" = 0.160286
"x_ma_x" = 0.659848
"x_ma_z" = 0.660228
"x_fx" = 0.391994
"x_nx" = 0.16044
"x_mb" = 0.207189
"g_fp" = 0.442842
"g_np" = 0.114562
"g_mn_out" = 0.687868
"g_mn_fb" = 0.377993
"g_fn" = 0.442842
"g_nn" = 0.114561
"g_mp_out" = 0.687868
"g_mp_fb" = 0.377994
"x_px" = 0.670159
"x_pz" = 0.669779
"g_cp" = 0.727048
"g_cn" = 0.727049
"IA array output" = 0.304298
"b_pay" = 0.959234
"b_pax" = 0.960186
"IB array output" = 0.44632
"b_nbc" = 0.514034
"b_pbp" = 0.932578
"b_pbn" = 0.932578
"b_nref" = 0.229968

[prediction.tt_cold.idd_ua]
"x stage pfet diode and copies" = 49.083504
"transconductor pfet diodes and copies" = 89.337829
"IA into the two x-stage followers" = 12.254506
"IB into the two transconductor followers" = 22.497026
"IA array output (its pfet diode)" = 6.127253
"IB array output and its pfet diode" = 22.497026
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 204.956374

[prediction.tt_hot]
ia_ua = 10.861949
ib_ua = 19.940546
rx_kohm = 2.587201
rx_model_kohm = 2.611759
x_gm_id = 8.817234
vx_v = 1.00057
gm_ma_v = 0.971089
gm_op_model_ma_v = 0.966175
gm_on_model_ma_v = 0.965928
g_gm_id = 7.941643
izix = 0.996373
mirror_pole_mhz = 44.843526
stage_cap_pf = 0.537244
bw_izix_mhz = 34.427415
peaking_izix_db = 0.472926
nl_op_pct = 0.189188
nl_on_pct = 0.204073
op_standing_ua = -1.964872
on_standing_ua = -1.965253
offset_z_3sigma_ua = 0.682393
offset_z_mean_ua = -0.000717
offset_z_ua = 0.68311
op_sigma_ua = 2.094032
on_sigma_ua = 2.094034
ia_pin_v = 0.795418
ib_pin_v = 0.681693
loop_x_y_margin_deg = 60.245685
loop_x_y_unity_mhz = 63.472465
loop_x_x_margin_deg = 61.744232
loop_x_x_unity_mhz = 49.943779
loop_g_z_margin_deg = 72.438073
loop_g_z_unity_mhz = 358.711181
loop_g_ref_margin_deg = 72.438073
loop_g_ref_unity_mhz = 358.711181

[prediction.tt_hot.current_ua]
x_fy = 10.861949
x_fx = 10.861949
x_ny = 55.238873
x_nx = 54.158348
x_ma_x = 22.188723
x_ma_z = 22.188201
x_mb = 43.296399
x_pd = 43.296399
x_px = 22.18865
x_pz = 22.188918
g_fp = 19.940546
g_fn = 19.940546
g_np = 101.459208
g_nn = 101.459354
g_mn_out = 61.195913
g_mn_fb = 20.322749
g_mp_out = 61.196022
g_mp_fb = 20.322786
g_dp = 20.322786
g_dn = 20.322749
g_cp = 63.161089
g_cn = 63.160974

[prediction.tt_hot.gm_id]
x_fy = 8.816174
x_ny = 11.539042
x_ma_x = 8.795859
x_ma_z = 8.795896
x_fx = 8.815063
x_nx = 11.618225
x_mb = 8.839123
g_fp = 7.936034
g_np = 9.483784
g_mn_out = 7.941179
g_mn_fb = 7.943055
g_fn = 7.936033
g_nn = 9.483774
g_mp_out = 7.941172
g_mp_fb = 7.943048
x_pd = 7.427342
g_dp = 11.93169
g_dn = 11.931694
x_px = 7.424947
x_pz = 7.424956
g_cp = 11.937037
g_cn = 11.937041

[prediction.tt_hot.margin_v]
"x_fy" = 0.223372
"x_ny" = 0.098454
"x_ma_x" = 0.532624
"x_ma_z" = 0.532054
"x_fx" = 0.221175
"x_nx" = 0.10005
"x_mb" = 0.241623
"g_fp" = 0.303514
"g_np" = 0.021704
"g_mn_out" = 0.573131
"g_mn_fb" = 0.520373
"g_fn" = 0.303515
"g_nn" = 0.021704
"g_mp_out" = 0.573131
"g_mp_fb" = 0.520373
"x_px" = 0.572322
"x_pz" = 0.572892
"g_cp" = 0.675866
"g_cn" = 0.675866
"IA array output" = 0.495418
"b_pay" = 0.922812
"b_pax" = 0.924533
"IB array output" = 0.477307
"b_nbc" = 0.617446
"b_pbp" = 0.875705
"b_pbn" = 0.875705
"b_nref" = 0.199453

[prediction.tt_hot.idd_ua]
"x stage pfet diode and copies" = 87.673967
"transconductor pfet diodes and copies" = 166.967598
"IA into the two x-stage followers" = 21.723898
"IB into the two transconductor followers" = 39.881092
"IA array output (its pfet diode)" = 10.861949
"IB array output and its pfet diode" = 39.881092
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 370.148825

[prediction.ss_cold]
ia_ua = 6.127253
ib_ua = 11.248513
rx_kohm = 2.604714
rx_model_kohm = 2.623261
x_gm_id = 15.673488
vx_v = 0.999585
gm_ma_v = 0.964094
gm_op_model_ma_v = 0.950017
gm_on_model_ma_v = 0.948781
g_gm_id = 14.089733
izix = 0.997271
mirror_pole_mhz = 41.692641
stage_cap_pf = 0.549801
bw_izix_mhz = 33.621669
peaking_izix_db = 0.554407
nl_op_pct = 0.288406
nl_on_pct = 0.251256
op_standing_ua = 1.114242
on_standing_ua = 1.114025
offset_z_3sigma_ua = 0.66814
offset_z_mean_ua = 0.000276
offset_z_ua = 0.668416
op_sigma_ua = 1.951596
on_sigma_ua = 1.951597
ia_pin_v = 0.591078
ib_pin_v = 0.729703
loop_x_y_margin_deg = 59.275433
loop_x_y_unity_mhz = 61.449884
loop_x_x_margin_deg = 61.250834
loop_x_x_unity_mhz = 47.97132
loop_g_z_margin_deg = 68.997671
loop_g_z_unity_mhz = 399.875267
loop_g_ref_margin_deg = 68.997671
loop_g_ref_unity_mhz = 399.875267

[prediction.ss_cold.current_ua]
x_fy = 6.127253
x_fx = 6.127253
x_ny = 30.895839
x_nx = 30.34832
x_ma_x = 12.384128
x_ma_z = 12.384459
x_mb = 24.221067
x_pd = 24.221067
x_px = 12.384284
x_pz = 12.384183
g_fp = 11.248513
g_fn = 11.248513
g_np = 56.865318
g_nn = 56.86541
g_mn_out = 34.496993
g_mn_fb = 11.119812
g_mp_out = 34.497063
g_mp_fb = 11.119835
g_dp = 11.119835
g_dn = 11.119812
g_cp = 33.382929
g_cn = 33.382859

[prediction.ss_cold.gm_id]
x_fy = 15.688342
x_ny = 18.809627
x_ma_x = 15.643169
x_ma_z = 15.643032
x_fx = 15.687829
x_nx = 18.882875
x_mb = 15.704563
g_fp = 14.134402
g_np = 16.771083
g_mn_out = 14.067376
g_mn_fb = 14.159112
g_fn = 14.134402
g_nn = 16.771073
g_mp_out = 14.067365
g_mp_fb = 14.159101
x_pd = 12.909323
g_dp = 19.639212
g_dn = 19.639219
x_px = 12.915653
x_pz = 12.915656
g_cp = 19.726577
g_cn = 19.726584

[prediction.ss_cold.margin_v]
"x_fy" = 0.425002
"x_ny" = 0.145598
"x_ma_x" = 0.673011
"x_ma_z" = 0.673426
"x_fx" = 0.424388
"x_nx" = 0.145738
"x_mb" = 0.208326
"g_fp" = 0.47588
"g_np" = 0.09902
"g_mn_out" = 0.701396
"g_mn_fb" = 0.375591
"g_fn" = 0.47588
"g_nn" = 0.09902
"g_mp_out" = 0.701396
"g_mp_fb" = 0.375591
"x_px" = 0.669226
"x_pz" = 0.668811
"g_cp" = 0.726251
"g_cn" = 0.726251
"IA array output" = 0.291078
"b_pay" = 0.939027
"b_pax" = 0.939986
"IB array output" = 0.429297
"b_nbc" = 0.500086
"b_pbp" = 0.911939
"b_pbn" = 0.911939
"b_nref" = 0.229672

[prediction.ss_cold.idd_ua]
"x stage pfet diode and copies" = 48.989534
"transconductor pfet diodes and copies" = 89.005434
"IA into the two x-stage followers" = 12.254506
"IB into the two transconductor followers" = 22.497026
"IA array output (its pfet diode)" = 6.127253
"IB array output and its pfet diode" = 22.497026
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 204.53001

[prediction.ss_hot]
ia_ua = 10.861949
ib_ua = 19.940546
rx_kohm = 2.613151
rx_model_kohm = 2.588031
x_gm_id = 8.748459
vx_v = 1.000529
gm_ma_v = 0.956977
gm_op_model_ma_v = 0.951872
gm_on_model_ma_v = 0.951541
g_gm_id = 7.850355
izix = 0.996466
mirror_pole_mhz = 44.374143
stage_cap_pf = 0.536944
bw_izix_mhz = 34.079146
peaking_izix_db = 0.482214
nl_op_pct = 0.175749
nl_on_pct = 0.203212
op_standing_ua = -1.791244
on_standing_ua = -1.791595
offset_z_3sigma_ua = 0.675799
offset_z_mean_ua = -0.000629
offset_z_ua = 0.676427
op_sigma_ua = 2.064842
on_sigma_ua = 2.064841
ia_pin_v = 0.780709
ib_pin_v = 0.699899
loop_x_y_margin_deg = 60.250189
loop_x_y_unity_mhz = 62.475815
loop_x_x_margin_deg = 61.602637
loop_x_x_unity_mhz = 49.188494
loop_g_z_margin_deg = 73.88476
loop_g_z_unity_mhz = 323.355087
loop_g_ref_margin_deg = 73.88476
loop_g_ref_unity_mhz = 323.355087

[prediction.ss_hot.current_ua]
x_fy = 10.861949
x_fx = 10.861949
x_ny = 55.140564
x_nx = 54.068393
x_ma_x = 22.139545
x_ma_z = 22.13907
x_mb = 43.206444
x_pd = 43.206444
x_px = 22.139452
x_pz = 22.139698
g_fp = 19.940546
g_fn = 19.940546
g_np = 101.208853
g_nn = 101.208733
g_mn_out = 61.026523
g_mn_fb = 20.241784
g_mp_out = 61.026433
g_mp_fb = 20.241754
g_dp = 20.241754
g_dn = 20.241784
g_cp = 62.817853
g_cn = 62.817947

[prediction.ss_hot.gm_id]
x_fy = 8.752297
x_ny = 11.347177
x_ma_x = 8.727988
x_ma_z = 8.728023
x_fx = 8.751446
x_nx = 11.427187
x_mb = 8.76942
g_fp = 7.848647
g_np = 9.038311
g_mn_out = 7.849748
g_mn_fb = 7.852173
g_fn = 7.848647
g_nn = 9.03832
g_mp_out = 7.849754
g_mp_fb = 7.852179
x_pd = 7.373178
g_dp = 11.867462
g_dn = 11.867459
x_px = 7.370674
x_pz = 7.370683
g_cp = 11.873886
g_cn = 11.873883

[prediction.ss_hot.margin_v]
"x_fy" = 0.256913
"x_ny" = 0.081662
"x_ma_x" = 0.54572
"x_ma_z" = 0.545191
"x_fx" = 0.254717
"x_nx" = 0.083266
"x_mb" = 0.241704
"g_fp" = 0.339758
"g_np" = 0.001965
"g_mn_out" = 0.586775
"g_mn_fb" = 0.516584
"g_fn" = 0.339758
"g_nn" = 0.001966
"g_mp_out" = 0.586775
"g_mp_fb" = 0.516583
"x_px" = 0.570543
"x_pz" = 0.571072
"g_cp" = 0.674692
"g_cn" = 0.674692
"IA array output" = 0.480709
"b_pay" = 0.900687
"b_pax" = 0.902442
"IB array output" = 0.459101
"b_nbc" = 0.601007
"b_pbp" = 0.851335
"b_pbn" = 0.851335
"b_nref" = 0.1989

[prediction.ss_hot.idd_ua]
"x stage pfet diode and copies" = 87.485595
"transconductor pfet diodes and copies" = 166.119337
"IA into the two x-stage followers" = 21.723898
"IB into the two transconductor followers" = 39.881092
"IA array output (its pfet diode)" = 10.861949
"IB array output and its pfet diode" = 39.881092
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 369.112192

[prediction.ff_cold]
ia_ua = 5.848742
ib_ua = 11.248513
rx_kohm = 2.634953
rx_model_kohm = 2.656929
x_gm_id = 16.160291
vx_v = 0.999632
gm_ma_v = 0.985456
gm_op_model_ma_v = 0.971268
gm_on_model_ma_v = 0.970127
g_gm_id = 14.320904
izix = 0.997252
mirror_pole_mhz = 41.373945
stage_cap_pf = 0.549047
bw_izix_mhz = 33.258654
peaking_izix_db = 0.558222
nl_op_pct = 0.360902
nl_on_pct = 0.26002
op_standing_ua = 1.029996
on_standing_ua = 1.029818
offset_z_3sigma_ua = 0.66044
offset_z_mean_ua = 0.000416
offset_z_ua = 0.660857
op_sigma_ua = 1.990538
on_sigma_ua = 1.990537
ia_pin_v = 0.620524
ib_pin_v = 0.695671
loop_x_y_margin_deg = 59.399946
loop_x_y_unity_mhz = 60.560428
loop_x_x_margin_deg = 61.272642
loop_x_x_unity_mhz = 47.241722
loop_g_z_margin_deg = 68.912423
loop_g_z_unity_mhz = 416.899962
loop_g_ref_margin_deg = 68.912423
loop_g_ref_unity_mhz = 416.899962

[prediction.ff_cold.current_ua]
x_fy = 5.848742
x_fx = 5.848742
x_ny = 29.597681
x_nx = 29.068428
x_ma_x = 11.874323
x_ma_z = 11.874617
x_mb = 23.219687
x_pd = 23.219687
x_px = 11.874288
x_pz = 11.8742
g_fp = 11.248513
g_fn = 11.248513
g_np = 57.123495
g_nn = 57.123422
g_mn_out = 34.665966
g_mn_fb = 11.209016
g_mp_out = 34.665912
g_mp_fb = 11.208997
g_dp = 11.208997
g_dn = 11.209016
g_cp = 33.636005
g_cn = 33.63606

[prediction.ff_cold.gm_id]
x_fy = 16.19231
x_ny = 19.368977
x_ma_x = 16.126756
x_ma_z = 16.126627
x_fx = 16.191793
x_nx = 19.436199
x_mb = 16.194657
g_fp = 14.378087
g_np = 17.202991
g_mn_out = 14.300124
g_mn_fb = 14.385153
g_fn = 14.378087
g_nn = 17.202998
g_mp_out = 14.300133
g_mp_fb = 14.385161
x_pd = 13.308365
g_dp = 19.757944
g_dn = 19.757939
x_px = 13.315155
x_pz = 13.315158
g_cp = 19.851652
g_cn = 19.851647

[prediction.ff_cold.margin_v]
"x_fy" = 0.35752
"x_ny" = 0.178607
"x_ma_x" = 0.646321
"x_ma_z" = 0.646689
"x_fx" = 0.356882
"x_nx" = 0.17876
"x_mb" = 0.209143
"g_fp" = 0.40994
"g_np" = 0.129982
"g_mn_out" = 0.67434
"g_mn_fb" = 0.380385
"g_fn" = 0.40994
"g_nn" = 0.129982
"g_mp_out" = 0.67434
"g_mp_fb" = 0.380384
"x_px" = 0.673623
"x_pz" = 0.673255
"g_cp" = 0.727707
"g_cn" = 0.727707
"IA array output" = 0.320524
"b_pay" = 0.983892
"b_pax" = 0.984836
"IB array output" = 0.463329
"b_nbc" = 0.527961
"b_pbp" = 0.953042
"b_pbn" = 0.953042
"b_nref" = 0.230298

[prediction.ff_cold.idd_ua]
"x stage pfet diode and copies" = 46.968175
"transconductor pfet diodes and copies" = 89.690077
"IA into the two x-stage followers" = 11.697483
"IB into the two transconductor followers" = 22.497026
"IA array output (its pfet diode)" = 5.848742
"IB array output and its pfet diode" = 22.497026
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 202.35776

[prediction.ff_hot]
ia_ua = 10.583437
ib_ua = 19.42925
rx_kohm = 2.596327
rx_model_kohm = 2.588541
x_gm_id = 8.991449
vx_v = 1.000598
gm_ma_v = 0.972677
gm_op_model_ma_v = 0.967787
gm_on_model_ma_v = 0.967648
g_gm_id = 8.132917
izix = 0.996422
mirror_pole_mhz = 44.747022
stage_cap_pf = 0.537143
bw_izix_mhz = 34.316192
peaking_izix_db = 0.471207
nl_op_pct = 0.18666
nl_on_pct = 0.238256
op_standing_ua = -2.120375
on_standing_ua = -2.120732
offset_z_3sigma_ua = 0.679202
offset_z_mean_ua = -0.000884
offset_z_ua = 0.680086
op_sigma_ua = 2.090469
on_sigma_ua = 2.090468
ia_pin_v = 0.812932
ib_pin_v = 0.66115
loop_x_y_margin_deg = 60.320077
loop_x_y_unity_mhz = 63.318612
loop_x_x_margin_deg = 61.891037
loop_x_x_unity_mhz = 49.791996
loop_g_z_margin_deg = 71.207454
loop_g_z_unity_mhz = 386.878441
loop_g_ref_margin_deg = 71.207454
loop_g_ref_unity_mhz = 386.878441

[prediction.ff_hot.current_ua]
x_fy = 10.583437
x_fx = 10.583437
x_ny = 53.951796
x_nx = 52.887464
x_ma_x = 21.684454
x_ma_z = 21.683905
x_mb = 42.304026
x_pd = 42.304026
x_px = 21.684512
x_pz = 21.684789
g_fp = 19.42925
g_fn = 19.42925
g_np = 99.161011
g_nn = 99.160894
g_mn_out = 59.834035
g_mn_fb = 19.897726
g_mp_out = 59.833948
g_mp_fb = 19.897696
g_dp = 19.897696
g_dn = 19.897726
g_cp = 61.954499
g_cn = 61.954591

[prediction.ff_hot.gm_id]
x_fy = 8.981492
x_ny = 11.821244
x_ma_x = 8.967982
x_ma_z = 8.968022
x_fx = 8.979885
x_nx = 11.900237
x_mb = 9.015487
g_fp = 8.12147
g_np = 9.973857
g_mn_out = 8.132591
g_mn_fb = 8.133885
g_fn = 8.121471
g_nn = 9.973864
g_mp_out = 8.132597
g_mp_fb = 8.133891
x_pd = 7.559326
g_dp = 12.040275
g_dn = 12.040272
x_px = 7.557127
x_pz = 7.557136
g_cp = 12.043962
g_cn = 12.04396

[prediction.ff_hot.margin_v]
"x_fy" = 0.187754
"x_ny" = 0.118875
"x_ma_x" = 0.519503
"x_ma_z" = 0.518905
"x_fx" = 0.185577
"x_nx" = 0.120444
"x_mb" = 0.244792
"g_fp" = 0.265125
"g_np" = 0.045235
"g_mn_out" = 0.55922
"g_mn_fb" = 0.526073
"g_fn" = 0.265125
"g_nn" = 0.045235
"g_mp_out" = 0.55922
"g_mp_fb" = 0.526072
"x_px" = 0.576495
"x_pz" = 0.577093
"g_cp" = 0.678094
"g_cn" = 0.678094
"IA array output" = 0.512932
"b_pay" = 0.948952
"b_pax" = 0.950631
"IB array output" = 0.49785
"b_nbc" = 0.638466
"b_pbp" = 0.904029
"b_pbn" = 0.904029
"b_nref" = 0.20001

[prediction.ff_hot.idd_ua]
"x stage pfet diode and copies" = 85.673327
"transconductor pfet diodes and copies" = 163.704513
"IA into the two x-stage followers" = 21.166875
"IB into the two transconductor followers" = 38.8585
"IA array output (its pfet diode)" = 10.583437
"IB array output and its pfet diode" = 38.8585
"IB array reference" = 2.045184
"IBIAS" = 1.114046
"total" = 362.004382
