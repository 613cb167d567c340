.subckt otp_timing re mrg mpol pgm pstb preb rowen fgen se kick0 kick1 iso isob blrst hold vdd vbl vwell vss
* mode
* hold keeps the bitline side in program mode after PGM falls until VBL is back at
* VDD, and no read starts before then
xhold hold pgm vblhigh vdd vss sg13g2_or2_2
xholdb holdb hold vdd vss sg13g2_inv_1
xmpolb mpolb mpol vdd vss sg13g2_inv_1
xreadn readn re holdb vdd vss otp_nand2
xread read readn vdd vss sg13g2_inv_1

* precharge release
xpreb preb read vdd vss sg13g2_buf_8

* read row enable
* rowen waits two short delays after re, so the decoder has settled before any sl rises
xrdly1 readd1 read vdd vss sg13g2_dlygate4sd1_1
xrdly2 readd readd1 vdd vss sg13g2_dlygate4sd1_1
xrowrd rowread read readd doneb vdd vss sg13g2_and3_1

* program row and fuse-gate enable
xpp prog pgm pstb vdd vss sg13g2_and2_1
xppdrv progn prog vdd vss sg13g2_inv_1
xpprc progn progrc vss rppd w=0.5u l=196u
xppcap progrc vss cap_cmim w=6.2u l=6.2u
xppd progd progrc vdd vss sg13g2_inv_1
xpgrow rowprog prog progd vdd vss sg13g2_or2_1
xfgand fgpre progd good prog vdd vss sg13g2_and3_1
xfgen fgen fgpre vdd vss sg13g2_buf_4

* bitline reset before each ramp
* Once SL and FG are up, a 3 ns pulse of blrst takes every bitline to 0 V and back, so
* each unselected fuse node is charged only through its select and no longer floats up
* the VPP ramp to 0.3 V past VBL.
xprelrc progn prelc vss rppd w=0.5u l=300u
xprelcap prelc vss cap_cmim w=11u l=11u   ; 24 ns at tt and 35 ns at ss_cold, after FG is up
xprereset prelc prog progn vdd sg13_lv_pmos w=1u l=0.13u   ; recharges the long delay between pulses
xpreld preld prelc vdd vss sg13g2_inv_1
xpreldb preldb preld vdd vss sg13g2_inv_1
xpreerc preld preerc vss rppd w=0.5u l=100u
xpreecap preerc vss cap_cmim w=7u l=7u
xpreend preend preerc vdd vss sg13g2_buf_1
xprerst prerst preend preldb vdd vss sg13g2_nor2_1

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
xpgdrv pgmn hold vdd vss sg13g2_inv_1
xpgrc pgmn pgmrc vss rppd w=0.5u l=196u
xpgcap pgmrc vss cap_cmim w=9.7u l=9.7u
xpgd pgmd pgmrc vdd vss sg13g2_inv_1
xblrand blrpre holdb pgmd vdd vss sg13g2_and2_1
xblror blrall blrpre prerst vdd vss sg13g2_or2_1
xblrst blrst blrall vdd vss sg13g2_buf_4

* isolation, on only after blrst has ended
xidlyr pgmd pgmdrc vss rppd w=0.5u l=160u
xidlyc pgmdrc vss cap_cmim w=4u l=4u
xidly pgmd2 pgmdrc vdd vss sg13g2_buf_1
xisonor isoon hold pgmd2 vdd vss sg13g2_nor2_1
xiso iso isoon vdd vss sg13g2_buf_8
xisols isoon isoonhi vdd vwell vss otp_ls
xisobn isob isoonhi vss vss sg13_hv_nmos w=2u l=0.45u
xisobp isob isoonhi vwell vwell sg13_hv_pmos w=4u l=0.45u

* vbl-good gate, clocked by pstb in program mode, and vbl-high while the isolation is off
xgood prog isoonhi iso good vblhigh vdd vbl vwell vss otp_vblgood

* wires
xwpreb preb vss cparasitic c=20f
xwse se vss cparasitic c=20f
xwk0 kick0 vss cparasitic c=20f
xwk1 kick1 vss cparasitic c=20f
xwrowen rowen vss cparasitic c=30f
xwiso iso vss cparasitic c=20f
xwisob isob vss cparasitic c=20f
.ends
