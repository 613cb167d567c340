.subckt otp_sense sbl sblb se kick0 kick1 q vdd vss
* margin kick
* grown with the input pair to keep the kick near 80 mV on sbl
xckbl sbl kick1 cap_cmim w=1.14u l=1.32u
xckblb sblb kick0 cap_cmim w=1.14u l=1.32u

* input pair and tail
* the tail is long and narrow to hold the current low, so the wide input pair integrates in saturation
xtail tail se vss vss sg13_lv_nmos w=0.5u l=0.5u
xinbl dbl sbl tail vss sg13_lv_nmos w=4u l=0.6u
xinblb dblb sblb tail vss sg13_lv_nmos w=4u l=0.6u

* integration caps
* these slow the fall of dbl and dblb so the input pair keeps its gain while the latch takes over
xcdbl dbl vss cap_cmim w=2u l=2u
xcdblb dblb vss cap_cmim w=2u l=2u

* regenerative latch
* long devices, since the latch offset reaches the input almost unscaled
xnbl outbl outblb dbl vss sg13_lv_nmos w=3u l=0.6u
xnblb outblb outbl dblb vss sg13_lv_nmos w=3u l=0.6u
xpbl outbl outblb vdd vdd sg13_lv_pmos w=1u l=0.3u
xpblb outblb outbl vdd vdd sg13_lv_pmos w=1u l=0.3u

* reset
xrbl outbl se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrblb outblb se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdbl dbl se vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdblb dblb se vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output latch
* equal inverters isolate the latch nodes from the set-reset latch, whose unequal load would add offset
xbset set outblb vdd vss sg13g2_inv_1
xbclr clr outbl vdd vss sg13g2_inv_1
xset heldb set held vdd vss sg13g2_nor2_1
xclr held clr heldb vdd vss sg13g2_nor2_1
xout q heldb vdd vss sg13g2_inv_2
.ends
