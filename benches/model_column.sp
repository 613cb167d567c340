* otp128 model agreement: one read of the extracted column with row 0 broken on BL
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p
.param rfuse=500k
vmrg mrg_src 0 0
vmpol mpol_src 0 0

* row 0 broken on BL, the idle rows on BLB, where they leak most against a 1
rfuse0 xcol.xr0_fbl fuse0 {rfuse}
vfuse0 fuse0 fg0 0
rfuse1 xcol.xr1_fblb fg1 100k
rfuse2 xcol.xr2_fblb fg2 100k
rfuse3 xcol.xr3_fblb fg3 100k
rfuse4 xcol.xr4_fblb fg4 100k
rfuse5 xcol.xr5_fblb fg5 100k
rfuse6 xcol.xr6_fblb fg6 100k
rfuse7 xcol.xr7_fblb fg7 100k
rfuse8 xcol.xr8_fblb fg8 100k
rfuse9 xcol.xr9_fblb fg9 100k
rfuse10 xcol.xr10_fblb fg10 100k
rfuse11 xcol.xr11_fblb fg11 100k
rfuse12 xcol.xr12_fblb fg12 100k
rfuse13 xcol.xr13_fblb fg13 100k
rfuse14 xcol.xr14_fblb fg14 100k
rfuse15 xcol.xr15_fblb fg15 100k

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.2n 65n

.control
save v(re) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb) i(vfuse0)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let dif = v(xcol.sblb) - v(xcol.sbl)
meas tran sense when v(se)=$&half rise=1
meas tran dv find dif at=$&sense
meas tran fuse_current find i(vfuse0) at=$&sense
echo "dv_v = $&dv"
echo "fuse_current_a = $&fuse_current"
.endc
.end
