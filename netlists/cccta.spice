* cccta: written by rotor_trim.block from build/design.toml; rebuild with make, do not edit

.subckt trim_input VDD VSS BIAS PIN OUT
XPULL PIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XINV1N MID PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV1P MID PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINV2N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XINV2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends trim_input

.subckt cccta VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4
Xx_fy_0 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_fy_1 xdy Y xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_fx_0 xdx X xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_fx_1 xdx X xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ny_0 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_ny_1 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_ny_2 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_ny_3 xsy xdy VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_nx_0 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_nx_1 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_nx_2 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_nx_3 xsx xdx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xx_ma_x_0 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_x_1 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_x_2 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_x_3 X X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_z_0 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_z_1 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_z_2 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_ma_z_3 Z X xsy VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_0 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_1 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_2 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_3 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_4 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_5 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_6 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_mb_7 xpd Y xsx VSS sky130_fd_pr__nfet_01v8 w=4 l=3
Xx_pd_0 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_1 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_2 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_3 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_4 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_5 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_6 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_7 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_8 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_9 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_10 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_11 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_12 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_pd_13 xpd xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
Xx_px_0 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_1 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_2 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_3 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_4 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_5 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_px_6 X xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_0 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_1 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_2 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_3 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_4 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_5 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xx_pz_6 Z xpd VDD VDD sky130_fd_pr__pfet_01v8 w=4.121 l=2
Xg_fp_0 gdp Z gsp VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_fn_0 gdn REF gsn VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_np_0 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_np_1 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_np_2 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_np_3 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_np_4 gsp gdp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_nn_0 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_nn_1 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_nn_2 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_nn_3 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_nn_4 gsn gdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
Xg_mp_out_0 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mp_out_1 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mp_out_2 OP Z gsn VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mp_fb_0 gpp Z gsn VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mn_out_0 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mn_out_1 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mn_out_2 ON REF gsp VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_mn_fb_0 gpn REF gsp VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xg_dp_0 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_1 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_2 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_3 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_4 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_5 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_6 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dp_7 gpp gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_0 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_1 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_2 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_3 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_4 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_5 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_6 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_dn_7 gpn gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_0 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_1 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_2 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_3 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_4 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_5 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_6 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_7 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_8 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_9 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_10 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_11 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_12 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_13 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_14 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_15 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_16 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_17 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_18 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_19 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_20 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_21 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_22 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_23 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cp_24 ON gpp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_0 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_1 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_2 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_3 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_4 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_5 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_6 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_7 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_8 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_9 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_10 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_11 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_12 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_13 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_14 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_15 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_16 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_17 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_18 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_19 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_20 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_21 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_22 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_23 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xg_cn_24 OP gpn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xb_pa_0 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pa_1 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pa_2 ba ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pay_0 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pay_1 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pay_2 xdy ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pax_0 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pax_1 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pax_2 xdx ba VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_nb_0 bb bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xb_nb_1 bb bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xb_nbc_0 bp bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xb_nbc_1 bp bb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Xb_pb_0 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pb_1 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pb_2 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pb_3 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pb_4 bp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbp_0 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbp_1 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbp_2 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbp_3 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbp_4 gdp bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbn_0 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbn_1 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbn_2 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbn_3 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_pbn_4 gdn bp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xb_nd_0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_9 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_10 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nd_11 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_0 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_1 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_2 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_3 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_4 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_5 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_6 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_7 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_8 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_9 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_10 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_11 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_12 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_13 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_14 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_15 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_16 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_17 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_18 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_19 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_20 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_21 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_22 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nref_23 IBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_0 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_1 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_2 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_3 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_4 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_5 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_6 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_7 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_8 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_9 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_10 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_11 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_nra_12 bra IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
Xb_pra_0 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
Xb_pra_1 bra bra VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
Xb_prc_0 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
Xb_prc_1 IAREF bra VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4
Xx_cy_0 xdy xsy sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xx_cx_0 xdx xsx sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xtrim_ia VDD VSS IAREF ba ta0_buffered ta1_buffered ta2_buffered ta3_buffered ta4_buffered trim_ia_b5
Xtrim_ib VDD VSS IBREF bb tb0_buffered tb1_buffered tb2_buffered tb3_buffered tb4_buffered trim_ib_b5
Xin_ta0 VDD VSS IBIAS TA0 ta0_buffered trim_input
Xin_ta1 VDD VSS IBIAS TA1 ta1_buffered trim_input
Xin_ta2 VDD VSS IBIAS TA2 ta2_buffered trim_input
Xin_ta3 VDD VSS IBIAS TA3 ta3_buffered trim_input
Xin_ta4 VDD VSS IBIAS TA4 ta4_buffered trim_input
Xin_tb0 VDD VSS IBIAS TB0 tb0_buffered trim_input
Xin_tb1 VDD VSS IBIAS TB1 tb1_buffered trim_input
Xin_tb2 VDD VSS IBIAS TB2 tb2_buffered trim_input
Xin_tb3 VDD VSS IBIAS TB3 tb3_buffered trim_input
Xin_tb4 VDD VSS IBIAS TB4 tb4_buffered trim_input
.ends cccta
