* Fixture of the op bench tests: trim arrays at base 16 and a stand-in block netlist written from tests/cases/opbench/design.toml ahead of rotor_trim.block
* trim_ia_b5: written by rotor_trim.netlist from a throwaway stand-in, base 16; rebuild with make, do not edit
.subckt trim_ia_b5 VDD VSS IBIAS IOUT B0 B1 B2 B3 B4
Xref0_mirror ref0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xref0_switch IBIAS VDD ref0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xref1_mirror ref1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xref1_switch IBIAS VDD ref1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xref2_mirror ref2_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xref2_switch IBIAS VDD ref2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xref3_mirror ref3_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xref3_switch IBIAS VDD ref3_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase0_mirror base0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase0_switch IOUT VDD base0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase1_mirror base1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase1_switch IOUT VDD base1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase2_mirror base2_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase2_switch IOUT VDD base2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase3_mirror base3_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase3_switch IOUT VDD base3_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase4_mirror base4_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase4_switch IOUT VDD base4_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase5_mirror base5_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase5_switch IOUT VDD base5_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase6_mirror base6_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase6_switch IOUT VDD base6_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase7_mirror base7_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase7_switch IOUT VDD base7_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase8_mirror base8_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase8_switch IOUT VDD base8_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase9_mirror base9_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase9_switch IOUT VDD base9_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase10_mirror base10_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase10_switch IOUT VDD base10_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase11_mirror base11_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase11_switch IOUT VDD base11_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase12_mirror base12_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase12_switch IOUT VDD base12_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase13_mirror base13_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase13_switch IOUT VDD base13_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase14_mirror base14_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase14_switch IOUT VDD base14_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase15_mirror base15_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase15_switch IOUT VDD base15_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb0_0_mirror b0_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb0_0_switch IOUT B0 b0_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb1_0_mirror b1_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb1_0_switch IOUT B1 b1_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb1_1_mirror b1_1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb1_1_switch IOUT B1 b1_1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb2_0_mirror b2_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb2_0_switch IOUT B2 b2_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb2_1_mirror b2_1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb2_1_switch IOUT B2 b2_1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb2_2_mirror b2_2_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb2_2_switch IOUT B2 b2_2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb2_3_mirror b2_3_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb2_3_switch IOUT B2 b2_3_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_0_mirror b3_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_0_switch IOUT B3 b3_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_1_mirror b3_1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_1_switch IOUT B3 b3_1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_2_mirror b3_2_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_2_switch IOUT B3 b3_2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_3_mirror b3_3_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_3_switch IOUT B3 b3_3_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_4_mirror b3_4_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_4_switch IOUT B3 b3_4_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_5_mirror b3_5_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_5_switch IOUT B3 b3_5_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_6_mirror b3_6_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_6_switch IOUT B3 b3_6_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb3_7_mirror b3_7_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb3_7_switch IOUT B3 b3_7_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_0_mirror b4_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_0_switch IOUT B4 b4_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_1_mirror b4_1_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_1_switch IOUT B4 b4_1_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_2_mirror b4_2_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_2_switch IOUT B4 b4_2_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_3_mirror b4_3_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_3_switch IOUT B4 b4_3_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_4_mirror b4_4_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_4_switch IOUT B4 b4_4_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_5_mirror b4_5_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_5_switch IOUT B4 b4_5_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_6_mirror b4_6_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_6_switch IOUT B4 b4_6_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_7_mirror b4_7_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_7_switch IOUT B4 b4_7_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_8_mirror b4_8_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_8_switch IOUT B4 b4_8_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_9_mirror b4_9_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_9_switch IOUT B4 b4_9_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_10_mirror b4_10_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_10_switch IOUT B4 b4_10_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_11_mirror b4_11_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_11_switch IOUT B4 b4_11_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_12_mirror b4_12_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_12_switch IOUT B4 b4_12_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_13_mirror b4_13_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_13_switch IOUT B4 b4_13_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_14_mirror b4_14_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_14_switch IOUT B4 b4_14_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb4_15_mirror b4_15_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb4_15_switch IOUT B4 b4_15_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends trim_ia_b5
* trim_ib_b5: written by rotor_trim.netlist from a throwaway stand-in, base 16; rebuild with make, do not edit
.subckt trim_ib_b5 VDD VSS IBIAS IOUT B0 B1 B2 B3 B4
Xref0_mirror ref0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xref0_switch IBIAS VSS ref0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref1_mirror ref1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xref1_switch IBIAS VSS ref1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref2_mirror ref2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xref2_switch IBIAS VSS ref2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xref3_mirror ref3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xref3_switch IBIAS VSS ref3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase0_mirror base0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase0_switch IOUT VSS base0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase1_mirror base1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase1_switch IOUT VSS base1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase2_mirror base2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase2_switch IOUT VSS base2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase3_mirror base3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase3_switch IOUT VSS base3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase4_mirror base4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase4_switch IOUT VSS base4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase5_mirror base5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase5_switch IOUT VSS base5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase6_mirror base6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase6_switch IOUT VSS base6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase7_mirror base7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase7_switch IOUT VSS base7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase8_mirror base8_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase8_switch IOUT VSS base8_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase9_mirror base9_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase9_switch IOUT VSS base9_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase10_mirror base10_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase10_switch IOUT VSS base10_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase11_mirror base11_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase11_switch IOUT VSS base11_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase12_mirror base12_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase12_switch IOUT VSS base12_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase13_mirror base13_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase13_switch IOUT VSS base13_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase14_mirror base14_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase14_switch IOUT VSS base14_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase15_mirror base15_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase15_switch IOUT VSS base15_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb0_0_mirror b0_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb0_0_switch IOUT B0_N b0_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb1_0_mirror b1_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb1_0_switch IOUT B1_N b1_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb1_1_mirror b1_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb1_1_switch IOUT B1_N b1_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_0_mirror b2_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb2_0_switch IOUT B2_N b2_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_1_mirror b2_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb2_1_switch IOUT B2_N b2_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_2_mirror b2_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb2_2_switch IOUT B2_N b2_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb2_3_mirror b2_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb2_3_switch IOUT B2_N b2_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_0_mirror b3_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_0_switch IOUT B3_N b3_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_1_mirror b3_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_1_switch IOUT B3_N b3_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_2_mirror b3_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_2_switch IOUT B3_N b3_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_3_mirror b3_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_3_switch IOUT B3_N b3_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_4_mirror b3_4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_4_switch IOUT B3_N b3_4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_5_mirror b3_5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_5_switch IOUT B3_N b3_5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_6_mirror b3_6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_6_switch IOUT B3_N b3_6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb3_7_mirror b3_7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb3_7_switch IOUT B3_N b3_7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_0_mirror b4_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_0_switch IOUT B4_N b4_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_1_mirror b4_1_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_1_switch IOUT B4_N b4_1_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_2_mirror b4_2_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_2_switch IOUT B4_N b4_2_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_3_mirror b4_3_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_3_switch IOUT B4_N b4_3_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_4_mirror b4_4_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_4_switch IOUT B4_N b4_4_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_5_mirror b4_5_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_5_switch IOUT B4_N b4_5_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_6_mirror b4_6_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_6_switch IOUT B4_N b4_6_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_7_mirror b4_7_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_7_switch IOUT B4_N b4_7_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_8_mirror b4_8_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_8_switch IOUT B4_N b4_8_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_9_mirror b4_9_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_9_switch IOUT B4_N b4_9_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_10_mirror b4_10_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_10_switch IOUT B4_N b4_10_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_11_mirror b4_11_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_11_switch IOUT B4_N b4_11_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_12_mirror b4_12_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_12_switch IOUT B4_N b4_12_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_13_mirror b4_13_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_13_switch IOUT B4_N b4_13_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_14_mirror b4_14_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb4_14_switch IOUT B4_N b4_14_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb4_15_mirror b4_15_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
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
.ends trim_ib_b5
* cccta: written by a throwaway stand-in for rotor_trim.block from tests/cases/opbench/design.toml
.subckt trim_input VDD VSS BIAS PIN OUT
XPULL PIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
XINV1N MID PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV1P MID PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV2N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends trim_input

.subckt cccta VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4
Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_fx_0 xdx X xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_fx_1 xdx X xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ny_0 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_ny_1 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_ny_2 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_ny_3 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_nx_0 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_nx_1 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_nx_2 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_nx_3 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xx_ma_x_0 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_x_1 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_x_2 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_x_3 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_z_0 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_z_1 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_z_2 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_ma_z_3 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_0 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_1 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_2 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_3 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_4 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_5 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_6 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_mb_7 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4.0 l=3.0
Xx_pd_0 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_1 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_2 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_3 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_4 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_5 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_6 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_7 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_8 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_9 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_10 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_11 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_12 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_pd_13 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=2.0
Xx_px_0 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_1 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_2 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_3 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_4 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_5 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_px_6 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_0 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_1 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_2 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_3 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_4 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_5 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xx_pz_6 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2.0
Xg_fp_0 gdp Z gsp VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_fn_0 gdn REF gsn VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_np_0 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_np_1 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_np_2 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_np_3 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_np_4 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_nn_0 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_nn_1 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_nn_2 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_nn_3 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_nn_4 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5
Xg_mp_out_0 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mp_out_1 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mp_out_2 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mp_fb_0 gpp Z gsn VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mn_out_0 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mn_out_1 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mn_out_2 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_mn_fb_0 gpn REF gsp VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xg_dp_0 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_1 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_2 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_3 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_4 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_5 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_6 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dp_7 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_0 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_1 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_2 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_3 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_4 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_5 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_6 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_dn_7 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_0 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_1 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_2 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_3 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_4 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_5 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_6 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_7 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_8 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_9 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_10 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_11 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_12 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_13 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_14 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_15 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_16 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_17 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_18 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_19 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_20 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_21 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_22 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_23 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cp_24 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_0 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_1 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_2 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_3 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_4 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_5 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_6 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_7 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_8 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_9 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_10 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_11 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_12 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_13 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_14 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_15 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_16 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_17 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_18 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_19 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_20 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_21 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_22 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_23 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xg_cn_24 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xb_pa_0 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pa_1 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pa_2 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pay_0 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pay_1 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pay_2 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pax_0 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pax_1 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pax_2 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_nb_0 bb bb VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xb_nb_1 bb bb VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xb_nbc_0 bp bb VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xb_nbc_1 bp bb VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
Xb_pb_0 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pb_1 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pb_2 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pb_3 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pb_4 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbp_0 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbp_1 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbp_2 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbp_3 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbp_4 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbn_0 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbn_1 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbn_2 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbn_3 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pbn_4 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_nd_0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_10 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_11 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_12 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_13 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_14 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nd_15 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_0 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_1 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_2 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_3 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_4 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_5 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_6 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_7 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_8 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_9 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_10 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_11 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_12 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_13 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_14 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_15 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_16 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_17 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_18 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_19 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_20 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_21 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_22 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_23 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_24 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_25 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_26 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_27 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_28 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_29 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_30 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_31 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nref_32 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_0 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_1 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_2 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_3 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_4 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_5 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_6 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_7 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_8 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_9 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_10 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_11 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_12 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_13 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_14 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_15 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_16 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_nra_17 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0
Xb_pra_0 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pra_1 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pra_2 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_pra_3 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_prc_0 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_prc_1 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_prc_2 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xb_prc_3 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=1.0
Xx_cy_0 xdy xsy sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
Xx_cx_0 xdx xsx sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
Xtrim_ia VDD VSS IAREF ba ta0 ta1 ta2 ta3 ta4 trim_ia_b5
Xtrim_ib VDD VSS IBREF bb tb0 tb1 tb2 tb3 tb4 trim_ib_b5
Xin_ta0 VDD VSS IBIAS TA0 ta0 trim_input
Xin_ta1 VDD VSS IBIAS TA1 ta1 trim_input
Xin_ta2 VDD VSS IBIAS TA2 ta2 trim_input
Xin_ta3 VDD VSS IBIAS TA3 ta3 trim_input
Xin_ta4 VDD VSS IBIAS TA4 ta4 trim_input
Xin_tb0 VDD VSS IBIAS TB0 tb0 trim_input
Xin_tb1 VDD VSS IBIAS TB1 tb1 trim_input
Xin_tb2 VDD VSS IBIAS TB2 tb2 trim_input
Xin_tb3 VDD VSS IBIAS TB3 tb3 trim_input
Xin_tb4 VDD VSS IBIAS TB4 tb4 trim_input
.ends cccta
