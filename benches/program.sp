* otp128 program mode: power-up with VBL absent, VPP ramped with VBL at VDD, row 5 broken to 0xA5 by two pulses, PGM lowered with VBL at 1.8 V and a read, row 4 read back
.include macro.inc

.param t_power=2n t_vbl_on=32n t_pgm_up=44n
.param t_order=74n t_vpp0=114n t_vbl_up=169n
.param t_pstb1=184n t_vpp1=234n t_break=289n t_pstb2=294n t_vpp2=344n
.param t_pgm_down=400n t_exit_read=406n t_vbl_down=420n t_final=465n t_read=470n
.param t_ramp=20n t_hold=5n t_vbl_ramp=10n t_strobe=100n t_order_strobe=90n t_re=10n tedge=100p

* tester supplies
* The run starts from 0 V, because the operating point of the macro with its supplies up does
* not converge at every corner. VBL stays at 0 V until t_vbl_on to show that nothing draws from it.
vdd vdd 0 pwl(0 0 {t_power} {vdd})
* The collinear points just after each ramp top hold the time step short there. Without
* them the order-2 integration put level-shifter nodes 0.5 mV past VPP and VSS (ss_cold).
vpp vpp 0 pwl(0 0 {t_power} {vdd}
+ {t_vpp0} {vdd} {t_vpp0+t_ramp} {vpp_prog} {t_vpp0+t_ramp+10p} {vpp_prog} {t_vpp0+t_ramp+30p} {vpp_prog}
+ {t_vpp0+t_ramp+70p} {vpp_prog} {t_vpp0+t_ramp+150p} {vpp_prog} {t_vpp0+t_ramp+300p} {vpp_prog}
+ {t_vpp0+t_ramp+600p} {vpp_prog} {t_vpp0+t_ramp+1.2n} {vpp_prog} {t_vpp0+t_ramp+2.4n} {vpp_prog}
+ {t_vpp0+t_ramp+t_hold} {vpp_prog} {t_vpp0+2*t_ramp+t_hold} {vdd}
+ {t_vpp1} {vdd} {t_vpp1+t_ramp} {vpp_prog} {t_vpp1+t_ramp+10p} {vpp_prog} {t_vpp1+t_ramp+30p} {vpp_prog}
+ {t_vpp1+t_ramp+70p} {vpp_prog} {t_vpp1+t_ramp+150p} {vpp_prog} {t_vpp1+t_ramp+300p} {vpp_prog}
+ {t_vpp1+t_ramp+600p} {vpp_prog} {t_vpp1+t_ramp+1.2n} {vpp_prog} {t_vpp1+t_ramp+2.4n} {vpp_prog}
+ {t_vpp1+t_ramp+t_hold} {vpp_prog} {t_vpp1+2*t_ramp+t_hold} {vdd}
+ {t_vpp2} {vdd} {t_vpp2+t_ramp} {vpp_prog} {t_vpp2+t_ramp+10p} {vpp_prog} {t_vpp2+t_ramp+30p} {vpp_prog}
+ {t_vpp2+t_ramp+70p} {vpp_prog} {t_vpp2+t_ramp+150p} {vpp_prog} {t_vpp2+t_ramp+300p} {vpp_prog}
+ {t_vpp2+t_ramp+600p} {vpp_prog} {t_vpp2+t_ramp+1.2n} {vpp_prog} {t_vpp2+t_ramp+2.4n} {vpp_prog}
+ {t_vpp2+t_ramp+t_hold} {vpp_prog} {t_vpp2+2*t_ramp+t_hold} {vdd})
vbl vbl 0 pwl(0 0 {t_vbl_on} 0 {t_vbl_on+t_vbl_ramp} {vdd} {t_vbl_up} {vdd} {t_vbl_up+t_vbl_ramp} {vbl_prog}
+ {t_vbl_down} {vbl_prog} {t_vbl_down+t_vbl_ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {t_power} {vdd})

* tester logic
vpgm pgm_src 0 pwl(0 0 {t_pgm_up} 0 {t_pgm_up+tedge} {vdd} {t_pgm_down} {vdd} {t_pgm_down+tedge} 0)
vpstb pstb_src 0 pwl(0 0 {t_order} 0 {t_order+tedge} {vdd} {t_order+t_order_strobe} {vdd} {t_order+t_order_strobe+tedge} 0
+ {t_pstb1} 0 {t_pstb1+tedge} {vdd} {t_pstb1+t_strobe} {vdd} {t_pstb1+t_strobe+tedge} 0
+ {t_pstb2} 0 {t_pstb2+tedge} {vdd} {t_pstb2+t_strobe} {vdd} {t_pstb2+t_strobe+tedge} 0)
vre re_src 0 pwl(0 0 {t_exit_read} 0 {t_exit_read+tedge} {vdd} {t_exit_read+t_re} {vdd} {t_exit_read+t_re+tedge} 0
+ {t_read} 0 {t_read+tedge} {vdd} {t_read+2*t_re} {vdd} {t_read+2*t_re+tedge} 0)
va0 a0_src 0 pwl(0 {vdd} {t_final} {vdd} {t_final+tedge} 0)
vhigh high_src 0 {vdd}
vlow low_src 0 0

* through kit buffers: address 5 and data 0xA5, then address 4 for the read back
xdrv_pgm pgm pgm_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb pstb_src vdrv 0 sg13g2_buf_2
xdrv_re re re_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg low_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol low_src vdrv 0 sg13g2_buf_2
xdrv_a0 a0 a0_src vdrv 0 sg13g2_buf_2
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

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vpp vbl 0 otp128

.include outputs.inc
.include patterns/program_fuses.inc
.include patterns/program_save.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu

.control
tran 0.5n 496n 0 0.2n
write program.raw

* VBL pin held at 0 V with VDD up, after the power-up bitline reset
meas tran vbl_mean avg i(vbl) from=24n to=32n
meas tran vbl_peak max i(vbl) from=2n to=32n
let vbl0_current_ua = abs(vbl_mean) * 1e6
let vbl0_peak_ua = vbl_peak * 1e6
echo "vbl0_current_ua = $&vbl0_current_ua"
echo "vbl0_peak_ua = $&vbl0_peak_ua"

* VDD current during the hold of the pulse with VBL left at VDD
let vdd_draw = -i(vdd)
meas tran vdd_draw_low min vdd_draw from=135n to=139n
let vdd_draw_min_ua = vdd_draw_low * 1e6
echo "vdd_draw_min_ua = $&vdd_draw_min_ua"

* row 4 read back after program mode, 0x3C with q0 first
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran done when v(re)=$&half fall=2
let sample = done + 4n
let errors = 0
let expect0 = 0
let expect1 = 0
let expect2 = 1
let expect3 = 1
let expect4 = 1
let expect5 = 1
let expect6 = 0
let expect7 = 0
foreach b 0 1 2 3 4 5 6 7
  meas tran q$b find v(q$b) at=$&sample
  if abs(q$b / supply - expect$b) > 0.5
    let errors = errors + 1
  end
end
echo "read_errors = $&errors"
.endc
