.subckt otp_pgmdrv bl blb d pgm pstb blrst vdd vbl vwell vss
* side requests
xdb db d vdd vss sg13g2_inv_1
xrstb rstb blrst vdd vss sg13g2_inv_1
* the input that falls first is next to VSS in every gate below, so that no
* stack node is left floating at VSS when a later input falls
xwrbl wrbl pgm d pstb vdd vss sg13g2_nand3_1
xwrblb wrblb pgm db pstb vdd vss sg13g2_nand3_1
xreqbl reqbl rstb wrbl vdd vss sg13g2_nand2_1
xreqblb reqblb rstb wrblb vdd vss sg13g2_nand2_1

* pull-down turn-on delay
* an rc into a buffer, about 1.4 ns. The kit's delay cells were dropped here,
* because they kick their slow inner nodes 0.15 V past the rails.
xdblr reqbl dblrc vss rppd w=0.5u l=160u
xdblc dblrc vss cap_cmim w=4u l=4u
xdbl reqbld dblrc vdd vss sg13g2_buf_1
xdblbr reqblb dblbrc vss rppd w=0.5u l=160u
xdblbc dblbrc vss cap_cmim w=4u l=4u
xdblb reqblbd dblbrc vdd vss sg13g2_buf_1

* gate enables
xpdbl pdbl reqbld reqbl vdd vss sg13g2_and2_1
xpdblb pdblb reqblbd reqblb vdd vss sg13g2_and2_1
xidlbl idlbl reqbl reqbld vdd vss sg13g2_nor2_1
xidlblb idlblb reqblb reqblbd vdd vss sg13g2_nor2_1
xoffbl puoffbl idlbl pgm vdd vss sg13g2_nand2_1
xoffblb puoffblb idlblb pgm vdd vss sg13g2_nand2_1

* level shifters
* The pull-up gates swing to vwell, not vbl, so that they stay off with VBL
* absent and a bitline at VDD.
xlspdbl pdbl gpdbl vdd vbl vss otp_ls
xlspdblb pdblb gpdblb vdd vbl vss otp_ls
xlspubl puoffbl gpubl vdd vwell vss otp_ls
xlspublb puoffblb gpublb vdd vwell vss otp_ls
xlswell pgm gwell vdd vwell vss otp_ls

* bitline drivers
xndbl bl gpdbl vss vss sg13_hv_nmos w=3u l=0.45u ng=2   ; 200 uA under 0.3 V at sf_hot, shared drain
xndblb blb gpdblb vss vss sg13_hv_nmos w=3u l=0.45u ng=2
xpubl bl gpubl vbl vwell sg13_hv_pmos w=1u l=0.45u
xpublb blb gpublb vbl vwell sg13_hv_pmos w=1u l=0.45u

* well switch
xwdd vwell vbl vdd vwell sg13_hv_pmos w=2u l=0.45u
xwbl vwell vdd vbl vwell sg13_hv_pmos w=2u l=0.45u
xwrd vwell gwell vdd vwell sg13_hv_pmos w=2u l=0.45u   ; ties vwell to VDD in read, where VBL equals VDD

* read-mode well tie hold
* the shifter that drives gwell is supplied from vwell itself, so after power-up at
* ss_cold it left gwell near vwell and the tie off, with vwell stuck at 0.58 V
xpgmb pgmb pgm vdd vss sg13g2_inv_1
xwhold gwell pgmb vss vss sg13_hv_nmos w=0.5u l=0.45u

* program-mode well tie
* the cross-coupled pair above is off while VBL is within a threshold of VDD, and
* the well floated down to 0.6 V there, so vwell is tied to VBL whenever PGM is high
xwinvn gwellb gwell vss vss sg13_hv_nmos w=0.5u l=0.45u
xwinvp gwellb gwell vwell vwell sg13_hv_pmos w=1u l=0.45u
xwpg vwell gwellb vbl vwell sg13_hv_pmos w=2u l=0.45u
.ends
