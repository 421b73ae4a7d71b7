* Written by hand for tests/test_opbench.py: a two-bit block in the form of the cccta netlist
.subckt trim_ia_b5 VDD VSS IBIAS IOUT B0 B1
Xref0_mirror ref0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xref0_switch IBIAS VDD ref0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xbase0_mirror base0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xbase0_switch IOUT VDD base0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb0_0_mirror b0_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb0_0_switch IOUT B0 b0_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xb1_0_mirror b1_0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
Xb1_0_switch IOUT B1 b1_0_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdummy0_mirror VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends trim_ia_b5
.subckt trim_ib_b5 VDD VSS IBIAS IOUT B0 B1
Xref0_mirror ref0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xref0_switch IBIAS VSS ref0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbase0_mirror base0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xbase0_switch IOUT VSS base0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb0_0_mirror b0_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb0_0_switch IOUT B0_N b0_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xb1_0_mirror b1_0_mid IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2
Xb1_0_switch IOUT B1_N b1_0_mid VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xinv0_n B0_N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv0_p B0_N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv1_n B1_N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv1_p B1_N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends trim_ib_b5
.subckt trim_input VDD VSS BIAS PIN OUT
XPULL PIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XINV1N MID PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV1P MID PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV2N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends trim_input
.subckt cccta VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4
Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ny_0 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_ny_1 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xb_pay_0 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xx_cy_0 xdy xsy sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtrim_ia VDD VSS IAREF ba ta0 ta1 trim_ia_b5
Xtrim_ib VDD VSS IBREF bb tb0 tb1 trim_ib_b5
Xin_ta0 VDD VSS IBIAS TA0 ta0 trim_input
Xin_ta1 VDD VSS IBIAS TA1 ta1 trim_input
Xin_tb0 VDD VSS IBIAS TB0 tb0 trim_input
Xin_tb1 VDD VSS IBIAS TB1 tb1 trim_input
.ends cccta
