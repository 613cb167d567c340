* otp128 model agreement: one read of the extracted column with row 0 broken on BL
.include column.inc
.include column_fuses.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p
vmrg mrg_src 0 0
vmpol mpol_src 0 0

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.2n 65n

.control
save v(re) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb) @rfuse0[i]
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let dif = v(xcol.sblb) - v(xcol.sbl)
meas tran sense when v(se)=$&half rise=1
meas tran dv find dif at=$&sense
meas tran fuse_current find @rfuse0[i] at=$&sense
echo "dv_v = $&dv"
echo "fuse_current_a = $&fuse_current"
.endc
.end
