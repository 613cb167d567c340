* otp128 power-up: VDD, VPP and VBL ramped together over 100 ns with the address at 0, a strobe as the ramp ends, and row 0 read 100 ns later
.include macro.inc
.include patterns/powerup.inc

.param t_ramp=100n t_early=102n

* supplies rise together, as in a system where VPP and VBL are tied to VDD
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpp vpp 0 pwl(0 0 {t_ramp} {vdd})
vbl vbl 0 pwl(0 0 {t_ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {t_ramp} {vdd})

* a strobe as the ramp ends, which RDY must hold off, then the read of row 0
vre re_src 0 pwl(0 0 {t_early} 0 {t_early+tedge} {vdd} {t_early+tstrobe} {vdd} {t_early+tstrobe+tedge} 0
+ {tstart} 0 {tstart+tedge} {vdd} {tstart+tstrobe} {vdd} {tstart+tstrobe+tedge} 0)
vlow low_src 0 0
xdrv_re re re_src vdrv 0 sg13g2_buf_2
xdrv_a0 a0 a0_src vdrv 0 sg13g2_buf_2
xdrv_a1 a1 a1_src vdrv 0 sg13g2_buf_2
xdrv_a2 a2 a2_src vdrv 0 sg13g2_buf_2
xdrv_a3 a3 a3_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg mrg_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol mpol_src vdrv 0 sg13g2_buf_2
xdrv_pgm pgm low_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb low_src vdrv 0 sg13g2_buf_2
xdrv_d d low_src vdrv 0 sg13g2_buf_2

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d d d d d d d d q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vpp vbl 0 otp128

.include outputs.inc
xwrdy rdy 0 cparasitic c=10f

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu
.tran 0.2n {tstop}

.control
save v(re) v(rdy) v(vdd) v(xdut.se) v(xdut.sl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* RDY from VDD reaching 1.08 V, or its final value at a corner whose VDD is 1.08 V
let valid = 1.08
if supply < 1.0801
  let valid = supply - 1m
end
meas tran vddup when v(vdd)=$&valid rise=1
meas tran ready when v(rdy)=$&half rise=1
let rdy_ns = (ready - vddup) * 1e9
echo "rdy_ns = $&rdy_ns"

* a sense enable before RDY rises is a read that was not held off
meas tran firstse when v(xdut.se)=$&half rise=1
let reads_before_ready = 0
if firstse < ready
  let reads_before_ready = 1
end
echo "reads_before_ready = $&reads_before_ready"

* row 0 in the first read after RDY, q0 first
meas tran done when v(re)=$&half fall=2
let sample = done + 4n
let errors = 0
foreach b 0 1 2 3 4 5 6 7
  meas tran q$b find v(q$b) at=$&sample
  meas tran e$b find v(exp$b) at=$&sample
  if abs(q$b / supply - e$b) > 0.5
    let errors = errors + 1
  end
end
echo "read_errors = $&errors"

* with measures in the netlist, batch mode runs the whole transient again after this block
quit
.endc
