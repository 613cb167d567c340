* otp128 model: bitline and sense-node capacitance and the margin kick of the extracted column
.include ../cells/otp_pgmdrv.spice

.param iramp=2u
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* column controls as in read, after a precharge to VDD
vpre preb_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbpre preb preb_src vdd 0 sg13g2_buf_2
xbiso iso high vdd 0 sg13g2_buf_2
xbisob isob low vdd 0 sg13g2_buf_2
xbkick kickhigh high vdd 0 sg13g2_buf_2

* the isolation of columns b and c turns off after the precharge
voff off_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xboff isooff off_src vdd 0 sg13g2_buf_2
xinvoff offb isooff vdd 0 sg13g2_inv_1
xboffb isoboff offb vdd 0 sg13g2_buf_2

* a: isolation on, current drawn from bl
xa bl_a blb_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iso isob preb low kickhigh kickhigh q_a vdd vdd 0 otp_column
xpgm_a bl_a blb_a low low low high low low vdd vdd vdd vdd 0 otp_pgmdrv
iramp_a bl_a 0 pwl(0 0 5n 0 5.1n {iramp})

* b: isolation off, current drawn from bl
xb bl_b blb_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ isooff isoboff preb low kickhigh kickhigh q_b vdd vdd 0 otp_column
xpgm_b bl_b blb_b low low low high low low vdd vdd vdd vdd 0 otp_pgmdrv
iramp_b bl_b 0 pwl(0 0 5n 0 5.1n {iramp})

* c: isolation off, current drawn from sbl
xc bl_c blb_c 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ isooff isoboff preb low kickhigh kickhigh q_c vdd vdd 0 otp_column
xpgm_c bl_c blb_c low low low high low low vdd vdd vdd vdd 0 otp_pgmdrv
iramp_c xc.sbl 0 pwl(0 0 5n 0 5.1n {iramp})

* d: isolation on, kick0 falls at 10 ns and kick1 at 20 ns
vk0 k0_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vk1 k1_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbk0 kick0 k0_src vdd 0 sg13g2_buf_2
xbk1 kick1 k1_src vdd 0 sg13g2_buf_2
xwk0 kick0 0 cparasitic c=10f
xwk1 kick1 0 cparasitic c=10f
xd bl_d blb_d 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ iso isob preb low kick0 kick1 q_d vdd vdd 0 otp_column
xpgm_d bl_d blb_d low low low high low low vdd vdd vdd vdd 0 otp_pgmdrv

.options method=gear reltol=1e-4 rshunt=1e12 klu
.tran 0.1n 30n

.control
save v(bl_a) v(xa.sbl) v(xa.sblb) v(bl_b) v(xc.sbl) v(xd.sbl) v(xd.sblb) v(kick0) v(kick1)
run
let bl_a = v(bl_a)
let sbl_a = v(xa.sbl)
let sblb_a = v(xa.sblb)
let bl_b = v(bl_b)
let sbl_c = v(xc.sbl)
let sbl_d = v(xd.sbl)
let sblb_d = v(xd.sblb)
let kick0_d = v(kick0)
let kick1_d = v(kick1)
set wr_singlescale
set wr_vecnames
wrdata cbl.txt bl_a sbl_a sblb_a bl_b sbl_c sbl_d sblb_d kick0_d kick1_d
let points = length(bl_a)
echo "cbl_points = $&points"
.endc
.end
