.subckt otp_column bl blb sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ iso isob preb se kick0 kick1 q vdd vwell vss
* cells
xr0 bl blb sl0 fg0 vss otp_cell
xr1 bl blb sl1 fg1 vss otp_cell
xr2 bl blb sl2 fg2 vss otp_cell
xr3 bl blb sl3 fg3 vss otp_cell
xr4 bl blb sl4 fg4 vss otp_cell
xr5 bl blb sl5 fg5 vss otp_cell
xr6 bl blb sl6 fg6 vss otp_cell
xr7 bl blb sl7 fg7 vss otp_cell
xr8 bl blb sl8 fg8 vss otp_cell
xr9 bl blb sl9 fg9 vss otp_cell
xr10 bl blb sl10 fg10 vss otp_cell
xr11 bl blb sl11 fg11 vss otp_cell
xr12 bl blb sl12 fg12 vss otp_cell
xr13 bl blb sl13 fg13 vss otp_cell
xr14 bl blb sl14 fg14 vss otp_cell
xr15 bl blb sl15 fg15 vss otp_cell

* isolation, precharge and sense
xiso bl blb sbl sblb iso isob vwell vss otp_iso
xpre sbl sblb preb vdd otp_precharge
xsa sbl sblb se kick0 kick1 q vdd vss otp_sense
.ends
