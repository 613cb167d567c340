.subckt otp_timing re mrg mpol pgm pstb preb rowen fgen se kick0 kick1 iso isob blrst vdd vbl vwell vss
* mode
xpgmb pgmb pgm vdd vss sg13g2_inv_1
xmpolb mpolb mpol vdd vss sg13g2_inv_1
xread read re pgmb vdd vss sg13g2_and2_1

* precharge release
xpreb preb read vdd vss sg13g2_buf_8

* read row enable
* rowen waits two short delays after re, so the decoder has settled before any sl rises
xrdly1 readd1 read vdd vss sg13g2_dlygate4sd1_1
xrdly2 readd readd1 vdd vss sg13g2_dlygate4sd1_1
xrowrd rowread read readd doneb vdd vss sg13g2_and3_1

* program row and fuse-gate enable
xpp prog pstb pgm vdd vss sg13g2_and2_1
xppdrv progn prog vdd vss sg13g2_inv_1
xpprc progn progrc vss rppd w=0.5u l=196u
xppcap progrc vss cap_cmim w=6.2u l=6.2u
xppd progd progrc vdd vss sg13g2_inv_1
xpgrow rowprog prog progd vdd vss sg13g2_or2_1
xfgand fgpre prog progd good vdd vss sg13g2_and3_1
xfgen fgen fgpre vdd vss sg13g2_buf_4

* row enable drive
xrowor rowpre rowread rowprog vdd vss sg13g2_or2_1
xrowen rowen rowpre vdd vss sg13g2_buf_8

* replica column
* the row driver copy has vpp and pgm tied to the core rails, so it never sees the program voltage
xrepdrv vdd rowen vss vss repsl repfg vdd vdd vss otp_rowdrv
xrep repsl preb trip vdd vss otp_replica

* margin kick
xk1 kick1n trip read mrg mpol vdd vss sg13g2_nand4_1
xk1a kick1a kick1n vdd vss sg13g2_inv_1
xk1b kick1 kick1a vdd vss sg13g2_inv_4
xk0 kick0n trip read mrg mpolb vdd vss sg13g2_nand4_1
xk0a kick0a kick0n vdd vss sg13g2_inv_1
xk0b kick0 kick0a vdd vss sg13g2_inv_4

* sense enable, about 1 ns after the kick
xsdly1 tripd1 trip vdd vss sg13g2_dlygate4sd3_1
xsdly2 tripd2 tripd1 vdd vss sg13g2_dlygate4sd3_1
xsdly3 tripd tripd2 vdd vss sg13g2_dlygate4sd3_1
xseand sepre tripd read vdd vss sg13g2_and2_1
xse se sepre vdd vss sg13g2_buf_8

* row enable off once q is latched
xddly1 done1 sepre vdd vss sg13g2_dlygate4sd3_1
xddly2 done2 done1 vdd vss sg13g2_dlygate4sd3_1
xddly3 done3 done2 vdd vss sg13g2_dlygate4sd3_1
xddly4 done4 done3 vdd vss sg13g2_dlygate4sd3_1
xddly5 done5 done4 vdd vss sg13g2_dlygate4sd3_1
xddly6 done done5 vdd vss sg13g2_dlygate4sd3_1
xdoneb doneb done vdd vss sg13g2_inv_1

* bitline reset on leaving program mode
xpgdrv pgmn pgm vdd vss sg13g2_inv_1
xpgrc pgmn pgmrc vss rppd w=0.5u l=196u
xpgcap pgmrc vss cap_cmim w=9.7u l=9.7u
xpgd pgmd pgmrc vdd vss sg13g2_inv_1
xblrand blrpre pgmd pgmb vdd vss sg13g2_and2_1
xblrst blrst blrpre vdd vss sg13g2_buf_4

* isolation, on only after blrst has ended
xidly1 pgmd1 pgmd vdd vss sg13g2_dlygate4sd3_1
xidly2 pgmd2 pgmd1 vdd vss sg13g2_dlygate4sd3_1
xisonor isoon pgm pgmd2 vdd vss sg13g2_nor2_1
xiso iso isoon vdd vss sg13g2_buf_8
xisols isoon isoonhi vdd vwell vss otp_ls
xisobn isob isoonhi vss vss sg13_hv_nmos w=2u l=0.45u
xisobp isob isoonhi vwell vwell sg13_hv_pmos w=4u l=0.45u

* vbl-good gate, clocked by pstb in program mode
xgood prog isoonhi good vdd vbl vwell vss otp_vblgood

* wires
xwpreb preb vss cparasitic c=20f
xwse se vss cparasitic c=20f
xwk0 kick0 vss cparasitic c=20f
xwk1 kick1 vss cparasitic c=20f
xwrowen rowen vss cparasitic c=30f
xwiso iso vss cparasitic c=20f
xwisob isob vss cparasitic c=20f
.ends
