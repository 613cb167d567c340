.subckt otp_pgmdrv bl blb d strdn stroff rstdnb upok tier tiep vdd vbl vwell vss
* side requests
* The timing block gives the strobe's windows with the pull-down's part (strdn)
* nested about 1.4 ns inside the pull-up's (stroff), and likewise for the bitline
* reset, so a pull-up lets go before its pull-down turns on and the pull-down lets
* go before the pull-up returns. upok is hold with the reset's pull-up window taken
* out. Every gate is an otp_nand2, because d, the strobe and the reset fall in
* different orders in program mode and its exit.
xdb db d vdd vss sg13g2_inv_1
xwrbl wrbl d strdn vdd vss otp_nand2
xwrblb wrblb db strdn vdd vss otp_nand2
xpdbl pdbl wrbl rstdnb vdd vss otp_nand2
xpdblb pdblb wrblb rstdnb vdd vss otp_nand2
xbusybl busybl d stroff vdd vss otp_nand2
xbusyblb busyblb db stroff vdd vss otp_nand2
xoffbl puoffbl busybl upok vdd vss otp_nand2
xoffblb puoffblb busyblb upok vdd vss otp_nand2

* level shifters
* The pull-up gates swing to vwell, not vbl, so that they stay off with VBL
* absent and a bitline at VDD.
xlspdbl pdbl gpdbl vdd vbl vss otp_ls
xlspdblb pdblb gpdblb vdd vbl vss otp_ls
xlspubl puoffbl gpubl vdd vwell vss otp_ls
xlspublb puoffblb gpublb vdd vwell vss otp_ls

* bitline drivers
xndbl bl gpdbl vss vss sg13_hv_nmos w=3u l=0.45u ng=2   ; 200 uA under 0.3 V at sf_hot, shared drain
xndblb blb gpdblb vss vss sg13_hv_nmos w=3u l=0.45u ng=2
xpubl bl gpubl vbl vwell sg13_hv_pmos w=1u l=0.45u
xpublb blb gpublb vbl vwell sg13_hv_pmos w=1u l=0.45u

* well switch
* the cross-coupled pair serves while VBL and VDD differ by a threshold, and the timing
* block's tier and tiep tie the well to VDD in read and to VBL in program mode
xwdd vwell vbl vdd vwell sg13_hv_pmos w=2u l=0.45u
xwbl vwell vdd vbl vwell sg13_hv_pmos w=2u l=0.45u
xwrd vwell tier vdd vwell sg13_hv_pmos w=12u l=0.45u   ; holds vwell within 0.1 V while 16 pull-up shifters flip
xwpg vwell tiep vbl vwell sg13_hv_pmos w=12u l=0.45u
.ends
