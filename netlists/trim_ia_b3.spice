* trim_ia_b3: written by rotor_trim.netlist from specs/cccta.toml and build/design.toml; rebuild with make, do not edit
.subckt trim_ia_b3 VDD VSS IBIAS IOUT B0 B1 B2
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
Xdummy0_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy0_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy1_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy1_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy2_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy2_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy3_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy3_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy4_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy4_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy5_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy5_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy6_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy6_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy7_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy7_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy8_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy8_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy9_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy9_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy10_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy10_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy11_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy11_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy12_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy12_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy13_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy13_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy14_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy14_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy15_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy15_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy16_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy16_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy17_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy17_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy18_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy18_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy19_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xdummy19_switch VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends trim_ia_b3
