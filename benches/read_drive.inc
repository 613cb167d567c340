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

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d d d d d d d d q0 q1 q2 q3 q4 q5 q6 q7 vdd vpp vbl 0 otp128

* each output loaded by a flip-flop's D pin and 10 fF of wire
xload0 lq0 lqn0 0 q0 vdrv vdrv 0 sg13g2_dfrbp_1
xload1 lq1 lqn1 0 q1 vdrv vdrv 0 sg13g2_dfrbp_1
xload2 lq2 lqn2 0 q2 vdrv vdrv 0 sg13g2_dfrbp_1
xload3 lq3 lqn3 0 q3 vdrv vdrv 0 sg13g2_dfrbp_1
xload4 lq4 lqn4 0 q4 vdrv vdrv 0 sg13g2_dfrbp_1
xload5 lq5 lqn5 0 q5 vdrv vdrv 0 sg13g2_dfrbp_1
xload6 lq6 lqn6 0 q6 vdrv vdrv 0 sg13g2_dfrbp_1
xload7 lq7 lqn7 0 q7 vdrv vdrv 0 sg13g2_dfrbp_1
xwire0 q0 0 cparasitic c=10f
xwire1 q1 0 cparasitic c=10f
xwire2 q2 0 cparasitic c=10f
xwire3 q3 0 cparasitic c=10f
xwire4 q4 0 cparasitic c=10f
xwire5 q5 0 cparasitic c=10f
xwire6 q6 0 cparasitic c=10f
xwire7 q7 0 cparasitic c=10f
