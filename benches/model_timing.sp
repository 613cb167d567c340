* otp128 model: select-line rise, sense enable, kick and fuse-gate pull-down of one read
.include ../cells/otp_rowdrv.spice
.include ../cells/otp_pgmdrv.spice
.include ../cells/otp_replica.spice
.include ../cells/otp_timing.spice

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* supplies of a read, powered up from 0 V
vdd vdd 0 pwl(0 0 2n {vdd})
vpp vpp 0 pwl(0 0 2n {vdd})
vbl vbl 0 pwl(0 0 2n {vdd})
vdrv vdrv 0 pwl(0 0 2n {vdd})

* controls through kit buffers, margin read with mpol=1 so kick1 falls
vre re_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tstrobe} {tcycle})
vhigh high_src 0 pwl(0 0 2n {vdd})
vlow low_src 0 0
xdrv_re re re_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg high_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol high_src vdrv 0 sg13g2_buf_2
xdrv_pgm pgm low_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb low_src vdrv 0 sg13g2_buf_2
xdrv_d d low_src vdrv 0 sg13g2_buf_2
vsel sel_src 0 pwl(0 0 {tstart-tedge/2} 0 {tstart+tedge/2} {vdd})
xdrv_sel sel sel_src vdrv 0 sg13g2_buf_2

* timing, row 0 driver and program driver
xtiming re mrg mpol pgm pstb preb rowen fgen se kick0 kick1 iso isob blrst hold vdd vbl vwell 0 otp_timing
xrow0 sel rowen fgen pgm sl0 fg0 vdd vpp 0 otp_rowdrv
xpgm bl blb d hold pstb blrst vdd vbl vwell 0 otp_pgmdrv

* the row's eight cells on sl0 and fg0
xrow0c0 vdd vdd sl0 fg0 0 otp_cell
xrow0c1 vdd vdd sl0 fg0 0 otp_cell
xrow0c2 vdd vdd sl0 fg0 0 otp_cell
xrow0c3 vdd vdd sl0 fg0 0 otp_cell
xrow0c4 vdd vdd sl0 fg0 0 otp_cell
xrow0c5 vdd vdd sl0 fg0 0 otp_cell
xrow0c6 vdd vdd sl0 fg0 0 otp_cell
xrow0c7 vdd vdd sl0 fg0 0 otp_cell

* the fuse-gate pull-down is measured with a test current that a full word of low fuses would draw
ifg 0 fg0 dc 80u

* the column's periphery as the load of the timing outputs
xiso bl blb sbl sblb iso isob vwell 0 otp_iso
xpre sbl sblb preb vdd otp_precharge
xsa sbl sblb se kick0 kick1 qcol vdd 0 otp_sense
xwbl bl 0 cparasitic c=30f
xwblb blb 0 cparasitic c=30f
xout q qcol vdd 0 sg13g2_buf_2
xwire q 0 cparasitic c=10f

* bl is let down slowly through a bench resistor so that the sense amplifier resolves cleanly
rleak bl 0 1.5meg

* global wires of the macro
xw_preb preb 0 cparasitic c=10f
xw_se se 0 cparasitic c=10f
xw_kick0 kick0 0 cparasitic c=10f
xw_kick1 kick1 0 cparasitic c=10f
xw_iso iso 0 cparasitic c=10f
xw_isob isob 0 cparasitic c=10f
xw_blrst blrst 0 cparasitic c=10f
xw_hold hold 0 cparasitic c=10f
xw_vwell vwell 0 cparasitic c=10f
xw_rowen rowen 0 cparasitic c=15f
xw_fgen fgen 0 cparasitic c=15f
xw_pgm pgm 0 cparasitic c=15f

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
