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
.include program_drive.inc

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
