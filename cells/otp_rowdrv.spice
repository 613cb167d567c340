.subckt otp_rowdrv sel rowen fgen pgm sl fg vdd vpp vss
* row decode
* Every gate is an otp_nand2, because sel, rowen, fgen and pgm fall in every order
* between pulses, reads, mode changes and address changes, and the stack node of a
* kit gate was then kicked below VSS. Three-input gates are built from two.
* rowen reaches one gate only, since it switches in all seventeen drivers on every
* read, and the row's read and program paths take the decoded row from active.
xslrst slrst rowen sel vdd vss otp_nand2
xactive active slrst vdd vss sg13g2_inv_1
xspb spb active pgm vdd vss otp_nand2
xpgmb pgmb pgm vdd vss sg13g2_inv_1
xpseln pseln pgm sel vdd vss otp_nand2
xpsel psel pseln vdd vss sg13g2_inv_1
xfgb fgb fgen psel vdd vss otp_nand2

* level shifters
xlssl spb slup vdd vpp vss otp_ls
xlsfg fgb fgup vdd vpp vss otp_ls
xlspg pgm pgmhi vdd vpp vss otp_ls

* sl program pull-up and hold-off
xslp sl slup vpp vpp sg13_hv_pmos w=2u l=0.6u
xsln sl slrst vss vss sg13_hv_nmos w=4u l=0.6u

* sl read pull-up
* The hv device blocks the read path once pgm is shifted to VPP, so SL at
* 3.6 V cannot drive back into VDD. Its n-well is on VPP for the same reason.
* The lv device is off in program mode too, and the node between the two is
* held at 0 V whenever the row is not being read, because it floated and was
* kicked to -0.47 V when pgm fell.
xrdb rdb active pgmb vdd vss otp_nand2
xrdp rdmid rdb vdd vdd sg13_lv_pmos w=8u l=0.13u
xrdh rdmid rdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdk sl pgmhi rdmid vpp sg13_hv_pmos w=24u l=0.6u   ; sl to 99% in 1.8 ns at ss_cold
xpgmc pgmhi pgmb vss vss sg13_hv_nmos w=4u l=0.6u   ; holds the blocking gate at 0 V against the sl edge

* fg drivers
* Both pull-downs are on in read (110 to 190 ohm over the corners), so eight
* 100 kOhm fuse currents lift FG by under 2% of V_N. The VPP-domain half keeps
* FG driven while the VDD-domain half lets go.
xfgp fg fgup vpp vpp sg13_hv_pmos w=24u l=0.6u   ; fg within 70 mV of vpp with eight broken fuses
xfgn fg fgup vss vss sg13_hv_nmos w=30u l=0.6u
xfgh fg fgb vss vss sg13_hv_nmos w=30u l=0.6u
.ends
