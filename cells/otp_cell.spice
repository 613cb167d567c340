.subckt otp_cell bl blb sl fg vss
* bl side
xsbl bl sl fbl vss sg13_hv_nmos w=0.6u l=0.6u   ; l of 0.6 um because sl reaches 3.6 V
xfbl fbl fg fbl vss sg13_lv_nmos w=0.15u l=0.13u   ; kit minimum, so breakdown stays in one small oxide

* blb side
xsblb blb sl fblb vss sg13_hv_nmos w=0.6u l=0.6u
xfblb fblb fg fblb vss sg13_lv_nmos w=0.15u l=0.13u
.ends
