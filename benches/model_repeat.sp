* otp128 model: the shift of a repeated read, three plain reads of one 500 kOhm bit of the schematic column
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p
vmrg mrg_src 0 0
vmpol mpol_src 0 0

* row 0 broken on BL; its unbroken BLB fuse keeps part of the charge that a read leaves on its node
rfuse0 xcol.xr0.fbl fg0 500k

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.2n 165n

.control
save v(se) v(vdd) v(xcol.sbl) v(xcol.sblb)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let dif = v(xcol.sblb) - v(xcol.sbl)
foreach k 1 2 3
  meas tran sense$k when v(se)=$&half rise=$k
  meas tran d$k find dif at=sense$k
end
let shift0 = d2 - d1
let shift1 = d3 - d1
echo "dv_first_v = $&d1"
echo "repeat_shift0_v = $&shift0"
echo "repeat_shift1_v = $&shift1"
.endc
.end
