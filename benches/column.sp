* otp128 column read: one 500 kOhm bit on the BL side
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p
vmrg mrg_src 0 0
vmpol mpol_src 0 0

* row 0 broken on BL, the idle rows on BLB, where they leak most against a 1
rfuse0 xcol.xr0.fbl fg0 500k
rfuse1 xcol.xr1.fblb fg1 100k
rfuse2 xcol.xr2.fblb fg2 100k
rfuse3 xcol.xr3.fblb fg3 100k
rfuse4 xcol.xr4.fblb fg4 100k
rfuse5 xcol.xr5.fblb fg5 100k
rfuse6 xcol.xr6.fblb fg6 100k
rfuse7 xcol.xr7.fblb fg7 100k
rfuse8 xcol.xr8.fblb fg8 100k
rfuse9 xcol.xr9.fblb fg9 100k
rfuse10 xcol.xr10.fblb fg10 100k
rfuse11 xcol.xr11.fblb fg11 100k
rfuse12 xcol.xr12.fblb fg12 100k
rfuse13 xcol.xr13.fblb fg13 100k
rfuse14 xcol.xr14.fblb fg14 100k
rfuse15 xcol.xr15.fblb fg15 100k

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.2n 90n

.control
save v(re) v(q) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let dif = v(xcol.sblb) - v(xcol.sbl)

* the first read of the row, where its unbroken fuse node starts from 0 V
meas tran fall when v(re)=$&half fall=1
let sample = fall + 5n
meas tran qread find v(q) at=$&sample
let errors = 0
if qread < half
  let errors = 1
end
meas tran sense when v(se)=$&half rise=1
meas tran dv find dif at=$&sense

let dv_500k_mv = dv * 1e3
echo "dv_500k_mv = $&dv_500k_mv"
echo "bit_errors = $&errors"
.endc
.end
