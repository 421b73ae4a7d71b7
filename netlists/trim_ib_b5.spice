* trim_ib_b5: written by rotor_trim.netlist from specs/cccta.toml and build/design.toml; rebuild with make, do not edit
.subckt trim_ib_b5 VDD VSS IBIAS IOUT B0 B1 B2 B3 B4
Xref0_mirror ref0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xref0_switch IBIAS VSS ref0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref1_mirror ref1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xref1_switch IBIAS VSS ref1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref2_mirror ref2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xref2_switch IBIAS VSS ref2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref3_mirror ref3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xref3_switch IBIAS VSS ref3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase0_mirror base0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase0_switch IOUT VSS base0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase1_mirror base1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase1_switch IOUT VSS base1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase2_mirror base2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase2_switch IOUT VSS base2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase3_mirror base3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase3_switch IOUT VSS base3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase4_mirror base4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase4_switch IOUT VSS base4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase5_mirror base5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase5_switch IOUT VSS base5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase6_mirror base6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase6_switch IOUT VSS base6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase7_mirror base7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase7_switch IOUT VSS base7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase8_mirror base8_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase8_switch IOUT VSS base8_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase9_mirror base9_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase9_switch IOUT VSS base9_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase10_mirror base10_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase10_switch IOUT VSS base10_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase11_mirror base11_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase11_switch IOUT VSS base11_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase12_mirror base12_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase12_switch IOUT VSS base12_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase13_mirror base13_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase13_switch IOUT VSS base13_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase14_mirror base14_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase14_switch IOUT VSS base14_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase15_mirror base15_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xbase15_switch IOUT VSS base15_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb0_0_mirror b0_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb0_0_switch IOUT B0_N b0_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb1_0_mirror b1_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb1_0_switch IOUT B1_N b1_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb1_1_mirror b1_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb1_1_switch IOUT B1_N b1_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_0_mirror b2_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb2_0_switch IOUT B2_N b2_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_1_mirror b2_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb2_1_switch IOUT B2_N b2_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_2_mirror b2_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb2_2_switch IOUT B2_N b2_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_3_mirror b2_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb2_3_switch IOUT B2_N b2_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_0_mirror b3_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_0_switch IOUT B3_N b3_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_1_mirror b3_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_1_switch IOUT B3_N b3_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_2_mirror b3_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_2_switch IOUT B3_N b3_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_3_mirror b3_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_3_switch IOUT B3_N b3_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_4_mirror b3_4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_4_switch IOUT B3_N b3_4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_5_mirror b3_5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_5_switch IOUT B3_N b3_5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_6_mirror b3_6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_6_switch IOUT B3_N b3_6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_7_mirror b3_7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb3_7_switch IOUT B3_N b3_7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_0_mirror b4_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_0_switch IOUT B4_N b4_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_1_mirror b4_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_1_switch IOUT B4_N b4_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_2_mirror b4_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_2_switch IOUT B4_N b4_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_3_mirror b4_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_3_switch IOUT B4_N b4_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_4_mirror b4_4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_4_switch IOUT B4_N b4_4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_5_mirror b4_5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_5_switch IOUT B4_N b4_5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_6_mirror b4_6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_6_switch IOUT B4_N b4_6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_7_mirror b4_7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_7_switch IOUT B4_N b4_7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_8_mirror b4_8_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_8_switch IOUT B4_N b4_8_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_9_mirror b4_9_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_9_switch IOUT B4_N b4_9_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_10_mirror b4_10_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_10_switch IOUT B4_N b4_10_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_11_mirror b4_11_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_11_switch IOUT B4_N b4_11_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_12_mirror b4_12_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_12_switch IOUT B4_N b4_12_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_13_mirror b4_13_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_13_switch IOUT B4_N b4_13_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_14_mirror b4_14_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_14_switch IOUT B4_N b4_14_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_15_mirror b4_15_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb4_15_switch IOUT B4_N b4_15_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xinv0_n B0_N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv0_p B0_N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv1_n B1_N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv1_p B1_N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv2_n B2_N B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv2_p B2_N B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv3_n B3_N B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv3_p B3_N B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv4_n B4_N B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv4_p B4_N B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xdummy0_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy0_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy1_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy1_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy2_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy2_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy3_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy3_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy4_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy4_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy5_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy5_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy6_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy6_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy7_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy7_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy8_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy8_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy9_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy9_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy10_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy10_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy11_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy11_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy12_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy12_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy13_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy13_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy14_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy14_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy15_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy15_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy16_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy16_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy17_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy17_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy18_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy18_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy19_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy19_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy20_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy20_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy21_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy21_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy22_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy22_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy23_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy23_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy24_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy24_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy25_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy25_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy26_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy26_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy27_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy27_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy28_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy28_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy29_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy29_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy30_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy30_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy31_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy31_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy32_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy32_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy33_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy33_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy34_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy34_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy35_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy35_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy36_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy36_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy37_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy37_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy38_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy38_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdummy39_mirror VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xdummy39_switch VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends trim_ib_b5
