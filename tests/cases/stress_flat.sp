stress measurement, a flat column as extraction writes it
* four rows, devices renumbered, inner nets renamed, parasitic capacitors, and two m lines
.subckt otp_column bl blb sl0 sl1 sl2 sl3 fg0 fg1 fg2 fg3 vss
x0 bl sl0 xr0_fbl vss sg13_hv_nmos w=0.6u l=0.6u
x1 xr0_fbl fg0 xr0_fbl vss sg13_lv_nmos w=0.15u l=0.13u
x2 blb sl0 xr0_fblb vss sg13_hv_nmos w=0.6u l=0.6u
x3 xr0_fblb fg0 xr0_fblb vss sg13_lv_nmos w = 0.15u l = 0.13u
x4 bl sl1 xr1_fbl vss sg13_hv_nmos w=0.6u l=0.6u
x5 xr1_fbl fg1 xr1_fbl vss sg13_lv_nmos w=0.15u l=0.13u
x6 blb sl1 xr1_fblb vss sg13_hv_nmos w=0.6u l=0.6u
x7 xr1_fblb fg1 xr1_fblb vss sg13_lv_nmos w=0.15u l=0.13u
x8 bl sl2 xr2_fbl vss sg13_hv_nmos w=0.6u l=0.6u
m9 xr2_fbl fg2 xr2_fbl vss sg13_lv_nmos w=0.15u l=0.13u
x10 blb sl2 xr2_fblb vss sg13_hv_nmos w=0.6u l=0.6u
x11 xr2_fblb fg2 xr2_fblb vss sg13_lv_nmos w=0.15u l=0.13u
m12 bl sl3 xr3_fbl vss sg13_hv_nmos w=0.6u l=0.6u
x13 xr3_fbl fg3 xr3_fbl vss sg13_lv_nmos w=0.15u l=0.13u
x14 blb sl3 xr3_fblb vss sg13_hv_nmos w=0.6u l=0.6u
x15 xr3_fblb fg3 xr3_fblb vss sg13_lv_nmos
+ w=0.15u l=0.13u
c0 bl vss 1.2f
c1 xr0_fbl vss 0.05f
c2 xr2_fblb fg2 0.03f
.ends

.subckt otp128 bl0 blb0 bl1 blb1 vss
xcol0 bl0 blb0 sl0 sl1 sl2 sl3 fg0 fg1 fg2 fg3 vss otp_column
xcol1 bl1 blb1 sl0 sl1 sl2 sl3 fg0 fg1 fg2 fg3 vss otp_column
xreplica dummy vss dummy vss sg13_lv_nmos w=0.15u l=0.13u
.ends

xdut bl0 blb0 bl1 blb1 0 otp128
rbreak0 xdut.xcol0.xr2_fbl xdut.fg2 r={time < t_break ? 1e15 : 100k}
rbreak1 xdut.xcol1.xr2_fblb xdut.fg2 r={time < t_break ? 1e15 : 100k}
rold0 xdut.xcol1.xr1_fbl xdut.fg1 100k
.end
