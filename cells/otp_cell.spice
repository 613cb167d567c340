.subckt otp_cell bl blb sl fg vss
xsbl bl sl fbl vss sg13_hv_nmos w=0.6u l=0.6u
xfbl fbl fg fbl vss sg13_lv_nmos w=0.15u l=0.13u
xsblb blb sl fblb vss sg13_hv_nmos w=0.6u l=0.6u
xfblb fblb fg fblb vss sg13_lv_nmos w=0.15u l=0.13u
.ends
