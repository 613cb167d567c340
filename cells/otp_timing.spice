.subckt otp_timing re mrg mpol pgm pstb preb rowen fgen se kick0 kick1 iso isob hold pgmh inen strdn stroff rstdnb upok tier tiep rdy vdd vpp vbl vwell vss
* vpp window
* low is true only while VPP is within about 0.2 to 0.4 V of VDD, and reads false while
* program mode is off and until the detector has settled after it turns on
xvpp pgmh vpplow vdd vpp vss otp_vppdet
xvpphigh vpphigh vpplow vdd vss sg13g2_inv_1

* program mode, held while VPP is high
* PGM falling is taken only once VPP is back and the row has let go, so that no level
* shifter flips at the program voltage. The gates of this block that switch in program
* mode are otp_nand2, whose stack node never floats at VSS.
xkeep keep vpplow rowprogn vdd vss otp_nand2
xheld held pgmh keepok vdd vss otp_nand2

* power-on hold of program mode
* Without it the held PGM came up high at ss_cold, program mode ran for 17 ns after
* power-up, and the program ties then took 30 ns to open with VBL at 0 V.
xporr vdd porrc vss rppd w=0.5u l=300u
xporc porrc vss cap_cmim w=11u l=11u
xpor porok porrc vdd vss sg13g2_buf_1
xpgmin pgmin pgm porok vdd vss otp_nand2
xkeepn keepn keep porok vdd vss otp_nand2
xkeepok keepok keepn vdd vss sg13g2_inv_1
xpgmh pgmh pgmin held vdd vss otp_nand2
xpgmhb pgmhb pgmh vdd vss sg13g2_inv_1

* inputs that program mode latches while VPP is high
xinen inen vpphigh pgmh vdd vss otp_nand2
* The strobe latch is built of keeper gates, because the kit latch's inner node was
* kicked 85 mV past VDD when PSTB changed in program mode. It clears while pgmh is low.
xpstbn pstbn pstb vdd vss sg13g2_inv_1
xpstbset pstbset pstb vpplow vdd vss otp_nand2
xpstbkeep pstbkeep pstbn vpplow vdd vss otp_nand2
xpstbmode pstbmode pstbkeep pgmh vdd vss otp_nand2
xpstbmodeb pstbmodeb pstbmode vdd vss sg13g2_inv_1
xpstbheld pstbheld pstbh pstbmodeb vdd vss otp_nand2
xpstbh pstbh pstbset pstbheld vdd vss otp_nand2
xpstbhc pstbh vss cap_cmim w=3u l=3u   ; damps the bump from pstbheld's edge as the latch clears

* mode
* hold keeps the bitline side in program mode after PGM falls until VBL is back at
* VDD, and no read starts before then
xhold hold pgmh vblhigh vdd vss sg13g2_or2_2
xholdb holdb hold vdd vss sg13g2_inv_1
xmpolb mpolb mpol vdd vss sg13g2_inv_1

* ready, and reads only while ready
xblrallb blrallb blrall vdd vss sg13g2_inv_1
xreadyn readyn isoon blrallb vdd vss otp_nand2
xready rdy readyn vdd vss sg13g2_inv_1
xreadn readn re rdy vdd vss otp_nand2
xread read readn vdd vss sg13g2_inv_1

* precharge release
xpreb preb read vdd vss sg13g2_buf_8

* read row enable
* rowen waits two short delays after re, so the decoder has settled before any sl rises
xrdly1 readd1 read vdd vss sg13g2_dlygate4sd1_1
xrdly2 readd readd1 vdd vss sg13g2_dlygate4sd1_1
xrowrd rowread read readd doneb vdd vss sg13g2_and3_1

* program strobe and its sequence
* seq is the strobe while VPP is low. Once the bitline reset pulse has ended the
* sequence is armed and rides the ramp; a sequence that VPP leaves unarmed is
* cancelled, and starts again when VPP returns.
xppn progb pgmh pstbh vdd vss otp_nand2
xpp prog progb vdd vss sg13g2_inv_1
xarmedn armedn armed vdd vss sg13g2_inv_1
* The sequence arms about 6 ns after the bitline reset ends, once every bitline is back
* at VBL. A reset that ended as VPP began to ramp left the unbroken fuse nodes at 0 V
* under an FG already riding the ramp, which reached 1.97 V across a fuse (sf_hot).
* A cancelled sequence clears the delay at once, and it arms only while VPP is low,
* because a delay still running from a reset that VPP interrupted armed it 5 ns into
* the ramp and let FG rise again (ss_cold).
xarmr preend armrc vss rppd w=0.5u l=196u
xarmc armrc vss cap_cmim w=6.2u l=6.2u
xarmclr armrc progn vss vss sg13_lv_nmos w=0.5u l=0.13u
xarmd preendd armrc vdd vss sg13g2_buf_1
xpreendn preendn preendd vpplow vdd vss otp_nand2
xarmedor armedor armedn preendn vdd vss otp_nand2
xarmedb armedb prog armedor vdd vss otp_nand2
xarmed armed armedb vdd vss sg13g2_inv_1
xseqok seqok vpphigh armedn vdd vss otp_nand2
xseqb progn prog seqok vdd vss otp_nand2
xseq seq progn vdd vss sg13g2_inv_1

* row and fuse-gate enable
* SL follows prog, so it never moves at the program voltage. FG rises after the rc
* and falls with seq, so it is nested inside SL.
xpprc progn progrc vss rppd w=0.5u l=196u
xppcap progrc vss cap_cmim w=6.2u l=6.2u
xppdn progrcn progrc vdd vss sg13g2_inv_1
xppdb progdb progrcn pgmh vdd vss otp_nand2   ; no rowen pulse at power-up
xppd progd progdb vdd vss sg13g2_inv_1
xpgrowb rowprog progb progdb vdd vss otp_nand2
xpgrown rowprogn rowprog vdd vss sg13g2_inv_1
xfgand fgpre progd good seq vdd vss sg13g2_and3_1
xfgen fgen fgpre vdd vss sg13g2_buf_4

* bitline reset before each ramp
* Once SL and FG are up, a 3 ns pulse of blrst takes every bitline to 0 V and back, so
* each unselected fuse node is charged only through its select and no longer floats up
* the VPP ramp to 0.3 V past VBL.
xprelrc progn prelc vss rppd w=0.5u l=300u
xprelcap prelc vss cap_cmim w=11u l=11u   ; 24 ns at tt and 35 ns at ss_cold, after FG is up
xprereset prelc seq progn vdd sg13_lv_pmos w=1u l=0.13u   ; recharges the long delay between pulses
xpreld preld prelc vdd vss sg13g2_inv_1
xpreerc preld preerc vss rppd w=0.5u l=100u
xpreecap preerc vss cap_cmim w=7u l=7u
xpreend preend preerc vdd vss sg13g2_buf_1
xprelow prelow preld vpplow vdd vss otp_nand2
xprerst prerst preend prelow vdd vss sg13g2_nor2_1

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
xblrand blrpre pidle pgmd vdd vss sg13g2_and2_1
xblror blrall blrpre prerst vdd vss sg13g2_or2_1

* program driver windows
* Each column's pull-up lets go at once and its pull-down follows about 1.4 ns later,
* and the reverse on the way back. The delay is made here once for every column.
xsdlr prog strrc vss rppd w=0.5u l=160u
xsdlc strrc vss cap_cmim w=4u l=4u
xsdl strd strrc vdd vss sg13g2_buf_1
xstrdb strdb strd vdd vss sg13g2_inv_1
xstrdnpre strdnpre prog strd vdd vss otp_nand2
xstrdn strdn strdnpre vdd vss sg13g2_inv_4
xstroffpre stroffpre progb strdb vdd vss otp_nand2
xstroffn stroffn stroffpre vdd vss sg13g2_inv_1
xstroff stroff stroffn vdd vss sg13g2_inv_4
xrdlr blrall rstrc vss rppd w=0.5u l=160u
xrdlc rstrc vss cap_cmim w=4u l=4u
xrdl rstd rstrc vdd vss sg13g2_buf_1
xrstdb rstdb rstd vdd vss sg13g2_inv_1
xrstdnpre rstdnpre blrall rstd vdd vss otp_nand2
xrstdnn rstdnn rstdnpre vdd vss sg13g2_inv_1
xrstdnb rstdnb rstdnn vdd vss sg13g2_inv_4
xrstoffpre rstoffpre blrallb rstdb vdd vss otp_nand2
xrstoffn rstoffn rstoffpre vdd vss sg13g2_inv_1
xupokb upokb early rstoffn vdd vss otp_nand2
xupok upok upokb vdd vss sg13g2_inv_4

* well ties
* Each program driver ties VWELL to VDD in read (tier low) and to VBL in program mode
* (tiep low). The program ties close 1.4 ns before the read ties open as hold rises, and
* the read ties close 1.4 ns before the program ties open as hold falls, so VWELL always
* has a tie while the level shifters on it flip. VBL equals VDD within 0.2 V at both edges.
xwdlr hold welrc vss rppd w=0.5u l=160u
xwdlc welrc vss cap_cmim w=4u l=4u
xwdl holdd welrc vdd vss sg13g2_buf_1
xholddb holddb holdd vdd vss sg13g2_inv_1
xwearly early holdb holddb vdd vss otp_nand2
xwidle pidle early vdd vss sg13g2_inv_1
xwlateb lateb hold holdd vdd vss otp_nand2
xwlate late lateb vdd vss sg13g2_inv_1
xlstiep pidle tieppre vdd vwell vss otp_ls
xtiepn1 tiepb tieppre vss vss sg13_hv_nmos w=1u l=0.45u
xtiepp1 tiepb tieppre vwell vwell sg13_hv_pmos w=2u l=0.45u
xtiepn2 tiep tiepb vss vss sg13_hv_nmos w=2u l=0.45u
xtiepp2 tiep tiepb vwell vwell sg13_hv_pmos w=4u l=0.45u
xlstier late tierpre vdd vwell vss otp_ls
xtiern1 tierb tierpre vss vss sg13_hv_nmos w=1u l=0.45u
xtierp1 tierb tierpre vwell vwell sg13_hv_pmos w=2u l=0.45u
xtiern2 tier tierb vss vss sg13_hv_nmos w=2u l=0.45u
xtierp2 tier tierb vwell vwell sg13_hv_pmos w=4u l=0.45u
* the read ties' gates are held low from the VDD domain whenever hold is low, because a
* shifter supplied from VWELL itself left them near VWELL after power-up at ss_cold
xtierhold tier lateb vss vss sg13_hv_nmos w=2u l=0.45u
xtiephold tiep tier vwell vwell sg13_hv_pmos w=0.3u l=1u   ; keeps the program ties open at power-up

* isolation, on only after blrst has ended
xidlyr pgmd pgmdrc vss rppd w=0.5u l=160u
xidlyc pgmdrc vss cap_cmim w=4u l=4u
xidly pgmd2 pgmdrc vdd vss sg13g2_buf_1
xisonor isoon hold pgmd2 vdd vss sg13g2_nor2_1
xiso iso isoon vdd vss sg13g2_buf_8
xisols isoon isoonhi vdd vwell vss otp_ls
xisobn isob isoonhi vss vss sg13_hv_nmos w=2u l=0.45u
xisobp isob isoonhi vwell vwell sg13_hv_pmos w=4u l=0.45u

* vbl-good gate, clocked by the strobe in program mode, and vbl-high while the isolation is off
xgood prog isoonhi iso good vblhigh vdd vbl vwell vss otp_vblgood

* wires
xwpreb preb vss cparasitic c=20f
xwse se vss cparasitic c=20f
xwk0 kick0 vss cparasitic c=20f
xwk1 kick1 vss cparasitic c=20f
xwrowen rowen vss cparasitic c=30f
xwiso iso vss cparasitic c=20f
xwisob isob vss cparasitic c=20f
xwtier tier vss cparasitic c=20f
xwtiep tiep vss cparasitic c=20f
.ends
