* otp128 program mode misordered by the tester: PSTB raised 35, 20 and 0 ns before a VPP ramp, raised as a ramp ends, raised and lowered at 3.6 V, and PGM lowered at 3.6 V, then row 4 read back
.include macro.inc

* row 4 holds 0x3C from earlier programming, and every case strobes it again with the same data
.param t_power=2n t_pgm_up=40n t_vbl_up=50n
.param t_pstb_c=90n t_vpp_c=125n t_pstb_c_off=175n
.param t_pstb_b=185n t_vpp_b=205n t_pstb_b_off=255n
.param t_vpp_a=265n t_pstb_a_off=315n
.param t_vpp_e=320n t_pstb_e=365n t_pstb_e_off=405n
.param t_vpp_d=410n t_pstb_d=435n t_pstb_d_off=445n t_pgm_down=452n
.param t_vbl_down=490n t_final=515n t_read=555n
.param t_ramp=20n t_hold=5n t_hold_long=30n t_vbl_ramp=10n t_re=10n tedge=100p

* tester supplies, from 0 V as in the other macro benches
vdd vdd 0 pwl(0 0 {t_power} {vdd})
* collinear points after each ramp top hold the time step short there, as in the program bench
vpp vpp 0 pwl(0 0 {t_power} {vdd}
+ {t_vpp_c} {vdd} {t_vpp_c+t_ramp} {vpp_prog} {t_vpp_c+t_ramp+10p} {vpp_prog} {t_vpp_c+t_ramp+30p} {vpp_prog} {t_vpp_c+t_ramp+70p} {vpp_prog}
+ {t_vpp_c+t_ramp+150p} {vpp_prog} {t_vpp_c+t_ramp+300p} {vpp_prog} {t_vpp_c+t_ramp+600p} {vpp_prog} {t_vpp_c+t_ramp+1.2n} {vpp_prog} {t_vpp_c+t_ramp+2.4n} {vpp_prog} {t_vpp_c+t_ramp+t_hold} {vpp_prog} {t_vpp_c+2*t_ramp+t_hold} {vdd}
+ {t_vpp_b} {vdd} {t_vpp_b+t_ramp} {vpp_prog} {t_vpp_b+t_ramp+10p} {vpp_prog} {t_vpp_b+t_ramp+30p} {vpp_prog} {t_vpp_b+t_ramp+70p} {vpp_prog}
+ {t_vpp_b+t_ramp+150p} {vpp_prog} {t_vpp_b+t_ramp+300p} {vpp_prog} {t_vpp_b+t_ramp+600p} {vpp_prog} {t_vpp_b+t_ramp+1.2n} {vpp_prog} {t_vpp_b+t_ramp+2.4n} {vpp_prog} {t_vpp_b+t_ramp+t_hold} {vpp_prog} {t_vpp_b+2*t_ramp+t_hold} {vdd}
+ {t_vpp_a} {vdd} {t_vpp_a+t_ramp} {vpp_prog} {t_vpp_a+t_ramp+10p} {vpp_prog} {t_vpp_a+t_ramp+30p} {vpp_prog} {t_vpp_a+t_ramp+70p} {vpp_prog}
+ {t_vpp_a+t_ramp+150p} {vpp_prog} {t_vpp_a+t_ramp+300p} {vpp_prog} {t_vpp_a+t_ramp+600p} {vpp_prog} {t_vpp_a+t_ramp+1.2n} {vpp_prog} {t_vpp_a+t_ramp+2.4n} {vpp_prog} {t_vpp_a+t_ramp+t_hold} {vpp_prog} {t_vpp_a+2*t_ramp+t_hold} {vdd}
+ {t_vpp_e} {vdd} {t_vpp_e+t_ramp} {vpp_prog} {t_vpp_e+t_ramp+10p} {vpp_prog} {t_vpp_e+t_ramp+30p} {vpp_prog} {t_vpp_e+t_ramp+70p} {vpp_prog}
+ {t_vpp_e+t_ramp+150p} {vpp_prog} {t_vpp_e+t_ramp+300p} {vpp_prog} {t_vpp_e+t_ramp+600p} {vpp_prog} {t_vpp_e+t_ramp+1.2n} {vpp_prog} {t_vpp_e+t_ramp+2.4n} {vpp_prog} {t_vpp_e+t_ramp+t_hold} {vpp_prog} {t_vpp_e+2*t_ramp+t_hold} {vdd}
+ {t_vpp_d} {vdd} {t_vpp_d+t_ramp} {vpp_prog} {t_vpp_d+t_ramp+10p} {vpp_prog} {t_vpp_d+t_ramp+30p} {vpp_prog} {t_vpp_d+t_ramp+70p} {vpp_prog}
+ {t_vpp_d+t_ramp+150p} {vpp_prog} {t_vpp_d+t_ramp+300p} {vpp_prog} {t_vpp_d+t_ramp+600p} {vpp_prog} {t_vpp_d+t_ramp+1.2n} {vpp_prog} {t_vpp_d+t_ramp+2.4n} {vpp_prog} {t_vpp_d+t_ramp+t_hold_long} {vpp_prog} {t_vpp_d+2*t_ramp+t_hold_long} {vdd})
vbl vbl 0 pwl(0 0 {t_power} {vdd} {t_vbl_up} {vdd} {t_vbl_up+t_vbl_ramp} {vbl_prog}
+ {t_vbl_down} {vbl_prog} {t_vbl_down+t_vbl_ramp} {vdd})
vdrv vdrv 0 pwl(0 0 {t_power} {vdd})

* tester logic
vpgm pgm_src 0 pwl(0 0 {t_pgm_up} 0 {t_pgm_up+tedge} {vdd} {t_pgm_down} {vdd} {t_pgm_down+tedge} 0)
vpstb pstb_src 0 pwl(0 0 {t_pstb_c} 0 {t_pstb_c+tedge} {vdd} {t_pstb_c_off} {vdd} {t_pstb_c_off+tedge} 0
+ {t_pstb_b} 0 {t_pstb_b+tedge} {vdd} {t_pstb_b_off} {vdd} {t_pstb_b_off+tedge} 0
+ {t_vpp_a} 0 {t_vpp_a+tedge} {vdd} {t_pstb_a_off} {vdd} {t_pstb_a_off+tedge} 0
+ {t_pstb_e} 0 {t_pstb_e+tedge} {vdd} {t_pstb_e_off} {vdd} {t_pstb_e_off+tedge} 0
+ {t_pstb_d} 0 {t_pstb_d+tedge} {vdd} {t_pstb_d_off} {vdd} {t_pstb_d_off+tedge} 0)
vre re_src 0 pwl(0 0 {t_read} 0 {t_read+tedge} {vdd} {t_read+2*t_re} {vdd} {t_read+2*t_re+tedge} 0)
vhigh high_src 0 {vdd}
vlow low_src 0 0

* through kit buffers: address 4 and data 0x3C throughout
xdrv_pgm pgm pgm_src vdrv 0 sg13g2_buf_2
xdrv_pstb pstb pstb_src vdrv 0 sg13g2_buf_2
xdrv_re re re_src vdrv 0 sg13g2_buf_2
xdrv_mrg mrg low_src vdrv 0 sg13g2_buf_2
xdrv_mpol mpol low_src vdrv 0 sg13g2_buf_2
xdrv_a0 a0 low_src vdrv 0 sg13g2_buf_2
xdrv_a1 a1 low_src vdrv 0 sg13g2_buf_2
xdrv_a2 a2 high_src vdrv 0 sg13g2_buf_2
xdrv_a3 a3 low_src vdrv 0 sg13g2_buf_2
xdrv_d0 d0 low_src vdrv 0 sg13g2_buf_2
xdrv_d1 d1 low_src vdrv 0 sg13g2_buf_2
xdrv_d2 d2 high_src vdrv 0 sg13g2_buf_2
xdrv_d3 d3 high_src vdrv 0 sg13g2_buf_2
xdrv_d4 d4 high_src vdrv 0 sg13g2_buf_2
xdrv_d5 d5 high_src vdrv 0 sg13g2_buf_2
xdrv_d6 d6 low_src vdrv 0 sg13g2_buf_2
xdrv_d7 d7 low_src vdrv 0 sg13g2_buf_2

xdut a0 a1 a2 a3 re mrg mpol pgm pstb d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 rdy vdd vpp vbl 0 otp128

.include outputs.inc
.include patterns/misorder_fuses.inc
.include patterns/program_save.inc
.save v(xdut.xtiming.vpplow)

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu

.control
tran 0.5n 590n 0 0.2n
write misorder.raw

* VPP when the detector first reads it high, on the ramp of the 35 ns case
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran detect when v(xdut.xtiming.vpplow)=$&half fall=1 from=120n
meas tran vpp_detect_v find v(vpp) at=detect
echo "vpp_detect_v = $&vpp_detect_v"

* row 4 read back after program mode, 0x3C with q0 first
meas tran done when v(re)=$&half fall=1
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
