.subckt otp_replica sl preb trip vdd vss
* sl load of one row, with the eight selects below
xrow0 vdd vdd sl vss vss otp_cell
xrow1 vdd vdd sl vss vss otp_cell
xrow2 vdd vdd sl vss vss otp_cell
xrow3 vdd vdd sl vss vss otp_cell
xwsl sl vss cparasitic c=8f

* replica fuse path
* eight cell selects share an eighth of 500 kOhm, so each carries the fuse current and v(fuse) tracks the column
xsel0 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel1 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel2 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel3 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel4 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel5 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel6 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xsel7 dbl sl fuse vss sg13_hv_nmos w=0.6u l=0.6u
xfuse fuse vss vss rppd w=0.5u l=122.5u   ; 62.5 kOhm

* dummy bitline
xbit0 dbl dbl vss vss vss otp_cell
xbit1 dbl dbl vss vss vss otp_cell
xbit2 dbl dbl vss vss vss otp_cell
xbit3 dbl dbl vss vss vss otp_cell
xbit4 dbl dbl vss vss vss otp_cell
xbit5 dbl dbl vss vss vss otp_cell
xpre dbl preb vdd vdd sg13_lv_pmos w=1u l=0.13u
xcap dbl vss cap_cmim w=3u l=3u   ; sets dV(500k) near 150 mV at tt
xwbl dbl vss cparasitic c=8f

* trip detector
* long channels keep the crowbar current of the slow dummy bitline edge small
xdetn low dbl vss vss sg13_lv_nmos w=0.3u l=1u
xdetp low dbl vdd vdd sg13_lv_pmos w=0.6u l=1u
xsharp lowb low vdd vss sg13g2_inv_1
xout trip lowb vdd vss sg13g2_inv_2
.ends
