* otp128 supply-order faults in program mode: VPP ramped with VBL at VDD, PGM lowered with VBL at 1.8 V, VDD up with VBL at 0 V
.include macro.inc

.param raise_vbl=1 return_vbl=1 vbl_absent=0
.param vbl_high={vbl_absent ? 0 : (raise_vbl ? vbl_prog : vdd)}
.param vbl_end={vbl_absent ? 0 : (return_vbl ? vdd : vbl_high)}
.param t_pgm_up=35n t_pgm_down=215n t_pstb_up=70n t_pstb_down=180n
.param t_vbl_up=50n t_vbl_down=195n t_vpp_up=90n t_vpp_down=150n
.param t_ramp=20n t_vbl_ramp=10n t_power=10n tedge=100p

* tester supplies, powered up from 0 V, VBL with VDD unless it is held at 0 V
vdd vdd 0 pwl(0 0 5n 0 {5n+t_power} {vdd})
vpp vpp 0 pwl(0 0 5n 0 {5n+t_power} {vdd} {t_vpp_up} {vdd} {t_vpp_up+t_ramp} {vpp_prog}
+ {t_vpp_down} {vpp_prog} {t_vpp_down+t_ramp} {vdd})
vbl vbl 0 pwl(0 0 5n 0 {5n+t_power} {vbl_absent ? 0 : vdd} {t_vbl_up} {vbl_absent ? 0 : vdd}
+ {t_vbl_up+t_vbl_ramp} {vbl_high} {t_vbl_down} {vbl_high} {t_vbl_down+t_vbl_ramp} {vbl_end})
vdrv vdrv 0 pwl(0 0 5n 0 {5n+t_power} {vdd})

* tester logic through kit buffers
vpgm pgm_src 0 pwl(0 0 {t_pgm_up} 0 {t_pgm_up+tedge} {vdd} {t_pgm_down} {vdd} {t_pgm_down+tedge} 0)
vpstb pstb_src 0 pwl(0 0 {t_pstb_up} 0 {t_pstb_up+tedge} {vdd} {t_pstb_down} {vdd} {t_pstb_down+tedge} 0)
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

* row 4 programmed earlier to 0x3C
rold0 xdut.xcol0.xr4.fblb xdut.fg4 100k
rold1 xdut.xcol1.xr4.fblb xdut.fg4 100k
rold2 xdut.xcol2.xr4.fbl xdut.fg4 100k
rold3 xdut.xcol3.xr4.fbl xdut.fg4 100k
rold4 xdut.xcol4.xr4.fbl xdut.fg4 100k
rold5 xdut.xcol5.xr4.fbl xdut.fg4 100k
rold6 xdut.xcol6.xr4.fblb xdut.fg4 100k
rold7 xdut.xcol7.xr4.fblb xdut.fg4 100k

* every device node for the stress measurement, and the supply currents
.include patterns/program_save.inc
.save i(vdd) i(vpp) i(vbl)

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
* VPP ramped with VBL still at VDD
alterparam raise_vbl=0
reset
tran 0.5n 190n 0 0.2n
write supply_order.raw
let vdd_draw = -i(vdd)
meas tran vdd_draw_low min vdd_draw from=115n to=145n
let vdd_draw_min_ua = vdd_draw_low * 1e6
echo "vdd_draw_min_ua = $&vdd_draw_min_ua"

* PGM lowered with VBL still at 1.8 V, no word selected
alterparam raise_vbl=1
alterparam return_vbl=0
alterparam t_pstb_up=1u
alterparam t_pstb_down=2u
alterparam t_vpp_up=1u
alterparam t_vpp_down=2u
alterparam t_vbl_down=1u
alterparam t_pgm_down=90n
reset
tran 0.5n 150n 0 0.2n
write supply_exit.raw

* VDD rising with VBL held at 0 V
alterparam vbl_absent=1
alterparam t_pgm_up=1u
alterparam t_pgm_down=2u
reset
tran 0.5n 60n 0 0.2n
* the steady current once the power-up bitline reset is over, and the peak during it
meas tran vbl_mean avg i(vbl) from=40n to=60n
meas tran vbl_peak max i(vbl) from=15n to=60n
let vbl0_current_ua = abs(vbl_mean) * 1e6
let vbl0_peak_ua = vbl_peak * 1e6
echo "vbl0_current_ua = $&vbl0_current_ua"
echo "vbl0_peak_ua = $&vbl0_peak_ua"
.endc
