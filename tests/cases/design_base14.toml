# Test design: tests/cases/design.toml with a base of 14 units in both arrays

[source]
spec = "specs/cccta.toml"

[bias]
ibias_ua = 1.114046
ib_reference_ua = 2.045184

[trim.ia]
bits = 5
base = 14
lsb_ua = 0.278512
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

[trim.ib]
bits = 5
base = 14
lsb_ua = 0.511296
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

[prediction.tt]
ia_pin_v = 0.685075
ib_pin_v = 0.693599
