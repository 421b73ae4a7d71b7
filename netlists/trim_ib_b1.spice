* trim_ib_b1: written by rotor_trim.netlist from specs/cccta.toml and build/design.toml; rebuild with make, do not edit
.subckt trim_ib_b1 VDD VSS IBIAS IOUT B0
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
Xb0_0_mirror b0_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
Xb0_0_switch IOUT B0_N b0_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xinv0_n B0_N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv0_p B0_N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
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
.ends trim_ib_b1
