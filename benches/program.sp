* otp128 program mode: row 5 broken to 0xA5 by two VPP pulses, before and after breakdown, then exit
.include macro.inc

.param prog_row=5 prog_word=165
.param t_pgm_up=35n t_vbl_up=50n t_pstb1=70n t_vpp1=90n t_break=165n t_pstb2=180n t_vpp2=200n
.param t_vbl_down=280n t_pgm_down=300n
.param t_ramp=20n t_hold=20n t_vbl_ramp=10n t_power=2n tedge=100p

* tester supplies, powered up from 0 V, with a VPP pulse inside each PSTB pulse
* the macro's operating point with its supplies up does not converge at every corner, so
* the run starts from 0 V and the power-up settles before PGM rises
vdd vdd 0 pwl(0 0 {t_power} {vdd})
vpp vpp 0 pwl(0 0 {t_power} {vdd} {t_vpp1} {vdd} {t_vpp1+t_ramp} {vpp_prog} {t_vpp1+t_ramp+t_hold} {vpp_prog}
+ {t_vpp1+2*t_ramp+t_hold} {vdd} {t_vpp2} {vdd} {t_vpp2+t_ramp} {vpp_prog}
+ {t_vpp2+t_ramp+t_hold} {vpp_prog} {t_vpp2+2*t_ramp+t_hold} {vdd})
vbl vbl 0 pwl(0 0 {t_power} {vdd} {t_vbl_up} {vdd} {t_vbl_up+t_vbl_ramp} {vbl_prog}
+ {t_vbl_down} {vbl_prog} {t_vbl_down+t_vbl_ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {t_power} {vdd})

* tester logic through kit buffers
vpgm pgm_src 0 pwl(0 0 {t_pgm_up} 0 {t_pgm_up+tedge} {vdd} {t_pgm_down} {vdd} {t_pgm_down+tedge} 0)
vpstb pstb_src 0 pwl(0 0 {t_pstb1} 0 {t_pstb1+tedge} {vdd} {t_pstb1+90n} {vdd} {t_pstb1+90n+tedge} 0
+ {t_pstb2} 0 {t_pstb2+tedge} {vdd} {t_pstb2+90n} {vdd} {t_pstb2+90n+tedge} 0)
vhigh high_src 0 {vdd}
vlow low_src 0 0
xdrv_pgm pgm pgm_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb pstb_src vdrv 0 sg13g2_buf_2
xdrv_re re low_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg low_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol low_src vdrv 0 sg13g2_buf_2

* address 5 and data 0xA5
xdrv_a0 a0 high_src vdrv 0 sg13g2_buf_2
xdrv_a1 a1 low_src vdrv 0 sg13g2_buf_2
xdrv_a2 a2 high_src vdrv 0 sg13g2_buf_2
xdrv_a3 a3 low_src vdrv 0 sg13g2_buf_2
xdrv_d0 d0 high_src vdrv 0 sg13g2_buf_2
xdrv_d1 d1 low_src vdrv 0 sg13g2_buf_2
xdrv_d2 d2 high_src vdrv 0 sg13g2_buf_2
xdrv_d3 d3 low_src vdrv 0 sg13g2_buf_2
xdrv_d4 d4 low_src vdrv 0 sg13g2_buf_2
xdrv_d5 d5 high_src vdrv 0 sg13g2_buf_2
xdrv_d6 d6 low_src vdrv 0 sg13g2_buf_2
xdrv_d7 d7 high_src vdrv 0 sg13g2_buf_2

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vpp vbl 0 otp128

* outputs loaded as in a read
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

* fuses of row 5, broken between the two pulses while PSTB is low and VPP is at VDD
rbreak0 xdut.xcol0.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak1 xdut.xcol1.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak2 xdut.xcol2.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak3 xdut.xcol3.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak4 xdut.xcol4.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak5 xdut.xcol5.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak6 xdut.xcol6.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak7 xdut.xcol7.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}

* row 4 programmed earlier to 0x3C
rold0 xdut.xcol0.xr4.fblb xdut.fg4 100k
rold1 xdut.xcol1.xr4.fblb xdut.fg4 100k
rold2 xdut.xcol2.xr4.fbl xdut.fg4 100k
rold3 xdut.xcol3.xr4.fbl xdut.fg4 100k
rold4 xdut.xcol4.xr4.fbl xdut.fg4 100k
rold5 xdut.xcol5.xr4.fbl xdut.fg4 100k
rold6 xdut.xcol6.xr4.fblb xdut.fg4 100k
rold7 xdut.xcol7.xr4.fblb xdut.fg4 100k

* every device node for the stress measurement
.include patterns/program_save.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
tran 0.5n 360n 0 0.2n
write program.raw
.endc
