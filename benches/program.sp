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
.include program_drive.inc

* fuses of row 5, broken between the two pulses while PSTB is low and VPP is at VDD
rbreak0 xdut.xcol0.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak1 xdut.xcol1.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak2 xdut.xcol2.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak3 xdut.xcol3.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak4 xdut.xcol4.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak5 xdut.xcol5.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak6 xdut.xcol6.xr5.fblb xdut.fg5 r={time < t_break ? 1e15 : 100k}
rbreak7 xdut.xcol7.xr5.fbl xdut.fg5 r={time < t_break ? 1e15 : 100k}

* every device node for the stress measurement
.include patterns/program_save.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
tran 0.5n 360n 0 0.2n
write program.raw
.endc
