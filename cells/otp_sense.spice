.subckt otp_sense sbl sblb se kick0 kick1 q vdd vss
* margin kick
xckbl sbl kick1 cap_cmim w=1.14u l=1.2u
xckblb sblb kick0 cap_cmim w=1.14u l=1.2u

* input pair and tail
xtail tail se vss vss sg13_lv_nmos w=2u l=0.13u
xinbl dbl sbl tail vss sg13_lv_nmos w=2u l=0.6u
xinblb dblb sblb tail vss sg13_lv_nmos w=2u l=0.6u

* regenerative latch
xnbl outbl outblb dbl vss sg13_lv_nmos w=1u l=0.13u
xnblb outblb outbl dblb vss sg13_lv_nmos w=1u l=0.13u
xpbl outbl outblb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb outblb outbl vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset
xrbl outbl se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrblb outblb se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdbl dbl se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdblb dblb se vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output latch
xset held outblb heldb vdd vss sg13g2_nand2_1
xclr heldb outbl held vdd vss sg13g2_nand2_1
xout q heldb vdd vss sg13g2_inv_2
.ends
