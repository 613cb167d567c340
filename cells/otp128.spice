.subckt otp128 a0 a1 a2 a3 re mrg mpol pgm pstb d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vpp vbl vss
* input buffers
xin_a0 a0_i a0 vdd vss sg13g2_buf_1
xin_a1 a1_i a1 vdd vss sg13g2_buf_1
xin_a2 a2_i a2 vdd vss sg13g2_buf_1
xin_a3 a3_i a3 vdd vss sg13g2_buf_1
xin_re re_i re vdd vss sg13g2_buf_1
xin_mrg mrg_i mrg vdd vss sg13g2_buf_1
xin_mpol mpol_i mpol vdd vss sg13g2_buf_1
xin_pgm pgm_i pgm vdd vss sg13g2_buf_1
xin_pstb pstb_i pstb vdd vss sg13g2_buf_1
xin_d0 d0_i d0 vdd vss sg13g2_buf_1
xin_d1 d1_i d1 vdd vss sg13g2_buf_1
xin_d2 d2_i d2 vdd vss sg13g2_buf_1
xin_d3 d3_i d3 vdd vss sg13g2_buf_1
xin_d4 d4_i d4 vdd vss sg13g2_buf_1
xin_d5 d5_i d5 vdd vss sg13g2_buf_1
xin_d6 d6_i d6 vdd vss sg13g2_buf_1
xin_d7 d7_i d7 vdd vss sg13g2_buf_1

* address and data, latched in program mode while VPP is above VDD
xlat_a0 a0_l a0_i inen vdd vss sg13g2_dlhq_1
xlat_a1 a1_l a1_i inen vdd vss sg13g2_dlhq_1
xlat_a2 a2_l a2_i inen vdd vss sg13g2_dlhq_1
xlat_a3 a3_l a3_i inen vdd vss sg13g2_dlhq_1
xlat_d0 d0_l d0_i inen vdd vss sg13g2_dlhq_1
xlat_d1 d1_l d1_i inen vdd vss sg13g2_dlhq_1
xlat_d2 d2_l d2_i inen vdd vss sg13g2_dlhq_1
xlat_d3 d3_l d3_i inen vdd vss sg13g2_dlhq_1
xlat_d4 d4_l d4_i inen vdd vss sg13g2_dlhq_1
xlat_d5 d5_l d5_i inen vdd vss sg13g2_dlhq_1
xlat_d6 d6_l d6_i inen vdd vss sg13g2_dlhq_1
xlat_d7 d7_l d7_i inen vdd vss sg13g2_dlhq_1

* address decoder
xdec a0_l a1_l a2_l a3_l sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss otp_decoder

* read and program sequencing
xtiming re_i mrg_i mpol_i pgm_i pstb_i preb rowen fgen se kick0 kick1 iso isob hold pgmh inen strdn stroff rstdnb upok tier tiep rdy_i vdd vpp vbl vwell vss otp_timing

* row drivers
xrow0 sel0 rowen fgen pgmh sl0 fg0 vdd vpp vss otp_rowdrv
xrow1 sel1 rowen fgen pgmh sl1 fg1 vdd vpp vss otp_rowdrv
xrow2 sel2 rowen fgen pgmh sl2 fg2 vdd vpp vss otp_rowdrv
xrow3 sel3 rowen fgen pgmh sl3 fg3 vdd vpp vss otp_rowdrv
xrow4 sel4 rowen fgen pgmh sl4 fg4 vdd vpp vss otp_rowdrv
xrow5 sel5 rowen fgen pgmh sl5 fg5 vdd vpp vss otp_rowdrv
xrow6 sel6 rowen fgen pgmh sl6 fg6 vdd vpp vss otp_rowdrv
xrow7 sel7 rowen fgen pgmh sl7 fg7 vdd vpp vss otp_rowdrv
xrow8 sel8 rowen fgen pgmh sl8 fg8 vdd vpp vss otp_rowdrv
xrow9 sel9 rowen fgen pgmh sl9 fg9 vdd vpp vss otp_rowdrv
xrow10 sel10 rowen fgen pgmh sl10 fg10 vdd vpp vss otp_rowdrv
xrow11 sel11 rowen fgen pgmh sl11 fg11 vdd vpp vss otp_rowdrv
xrow12 sel12 rowen fgen pgmh sl12 fg12 vdd vpp vss otp_rowdrv
xrow13 sel13 rowen fgen pgmh sl13 fg13 vdd vpp vss otp_rowdrv
xrow14 sel14 rowen fgen pgmh sl14 fg14 vdd vpp vss otp_rowdrv
xrow15 sel15 rowen fgen pgmh sl15 fg15 vdd vpp vss otp_rowdrv

* columns and their program drivers
* the program drivers take hold, which stays high after PGM falls until VBL is back at VDD,
* and the windows of the strobe and of the bitline reset
xcol0 bl0 blb0 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q0_i vdd vwell vss otp_column
xpgm0 bl0 blb0 d0_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol1 bl1 blb1 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q1_i vdd vwell vss otp_column
xpgm1 bl1 blb1 d1_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol2 bl2 blb2 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q2_i vdd vwell vss otp_column
xpgm2 bl2 blb2 d2_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol3 bl3 blb3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q3_i vdd vwell vss otp_column
xpgm3 bl3 blb3 d3_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol4 bl4 blb4 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q4_i vdd vwell vss otp_column
xpgm4 bl4 blb4 d4_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol5 bl5 blb5 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q5_i vdd vwell vss otp_column
xpgm5 bl5 blb5 d5_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol6 bl6 blb6 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q6_i vdd vwell vss otp_column
xpgm6 bl6 blb6 d6_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv
xcol7 bl7 blb7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 iso isob preb se kick0 kick1 q7_i vdd vwell vss otp_column
xpgm7 bl7 blb7 d7_l strdn stroff rstdnb upok tier tiep vdd vbl vwell vss otp_pgmdrv

* output buffers
xout0 q0 q0_i vdd vss sg13g2_buf_2
xout1 q1 q1_i vdd vss sg13g2_buf_2
xout2 q2 q2_i vdd vss sg13g2_buf_2
xout3 q3 q3_i vdd vss sg13g2_buf_2
xout4 q4 q4_i vdd vss sg13g2_buf_2
xout5 q5 q5_i vdd vss sg13g2_buf_2
xout6 q6 q6_i vdd vss sg13g2_buf_2
xout7 q7 q7_i vdd vss sg13g2_buf_2
xout_rdy rdy rdy_i vdd vss sg13g2_buf_2

* global control wires across eight columns (about 60 um each)
xw_preb preb vss cparasitic c=10f
xw_se se vss cparasitic c=10f
xw_kick0 kick0 vss cparasitic c=10f
xw_kick1 kick1 vss cparasitic c=10f
xw_iso iso vss cparasitic c=10f
xw_isob isob vss cparasitic c=10f
xw_strdn strdn vss cparasitic c=10f
xw_stroff stroff vss cparasitic c=10f
xw_rstdnb rstdnb vss cparasitic c=10f
xw_upok upok vss cparasitic c=10f
xw_tier tier vss cparasitic c=10f
xw_tiep tiep vss cparasitic c=10f
xw_vwell vwell vss cparasitic c=10f
xw_hold hold vss cparasitic c=10f
* global row wires across sixteen rows (about 90 um each)
xw_rowen rowen vss cparasitic c=15f
xw_fgen fgen vss cparasitic c=15f
xw_pgmh pgmh vss cparasitic c=15f
.ends
