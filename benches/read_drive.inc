* supplies of a read: VPP and VBL tied to VDD, bench logic on its own supply
* the run powers up from 0 V, because the macro's operating point with its supplies
* up converges only by source stepping, and not at every corner
vdd vdd 0 pwl(0 0 2n {vdd})
vpp vpp 0 pwl(0 0 2n {vdd})
vbl vbl 0 pwl(0 0 2n {vdd})
vdrv vdrv 0 pwl(0 0 2n {vdd})

* inputs through kit buffers from 100 ps edges
vre re_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tstrobe} {tcycle})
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
