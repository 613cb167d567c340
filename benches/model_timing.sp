* otp128 model: select-line rise, sense enable, kick and fuse-gate pull-down of one read of the schematic column
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* a margin read with mpol=1, so that kick1 falls and the sense amplifier resolves on the kick alone
vmrg mrg_src 0 pwl(0 0 2n {vdd})
vmpol mpol_src 0 pwl(0 0 2n {vdd})

* the fuse-gate pull-down is measured with a test current that a full word of low fuses would draw
ifg 0 fg0 dc 80u

.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.05n 70n

.control
save v(re) v(preb) v(sl0) v(se) v(kick1) v(fg0) v(vdd)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran t_re when v(re)=$&half rise=1
meas tran t_preb when v(preb)=$&half rise=1
meas tran t_se when v(se)=$&half rise=1
meas tran t_kick when v(kick1)=$&half fall=1
meas tran v_fg find v(fg0) at=t_se
let fg_ohm = v_fg / @ifg[dc]
echo "t_re_s = $&t_re"
echo "t_preb_s = $&t_preb"
echo "t_se_s = $&t_se"
echo "t_kick_s = $&t_kick"
echo "fg_ohm = $&fg_ohm"
set wr_singlescale
set wr_vecnames
wrdata sl.txt v(sl0)
.endc
.end
