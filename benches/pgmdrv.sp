* otp128 program driver: BL pulled down with 200 uA of fuse current, BLB held at VBL
.param t_power=2n t_vbl_up=5n t_vbl_ramp=10n t_stroff=25n t_strdn=26.4n
.param t_fuse=30n t_fuse_ramp=1n t_end=60n tedge=100p

* supplies, powered up from 0 V, then VBL raised to its program level
vdd vdd 0 pwl(0 0 {t_power} {vdd})
vbl vbl 0 pwl(0 0 {t_power} {vdd} {t_vbl_up} {vdd} {t_vbl_up+t_vbl_ramp} {vbl_prog})
vdrv vdrv 0 pwl(0 0 {t_power} {vdd})

* windows as the timing block gives them, stroff first and strdn 1.4 ns later
vstroff stroff_src 0 pwl(0 0 {t_stroff} 0 {t_stroff+tedge} {vdd})
vstrdn strdn_src 0 pwl(0 0 {t_strdn} 0 {t_strdn+tedge} {vdd})
vhigh high_src 0 {vdd}
xdrv_d d high_src vdrv 0 sg13g2_buf_2
xdrv_upok upok high_src vdrv 0 sg13g2_buf_2
xdrv_rstdnb rstdnb high_src vdrv 0 sg13g2_buf_2
xdrv_stroff stroff stroff_src vdrv 0 sg13g2_buf_2
xdrv_strdn strdn strdn_src vdrv 0 sg13g2_buf_2

* well ties in program mode: the program tie on, the read tie's gate at VWELL
vtiep tiep 0 0
xdut bl blb d strdn stroff rstdnb upok vwell tiep vdd vbl vwell 0 otp_pgmdrv

* bitline loads, and the current of a breaking fuse into BL once the pull-down is on
cbl bl 0 30f
cblb blb 0 30f
ifuse vbl bl pwl(0 0 {t_fuse} 0 {t_fuse+t_fuse_ramp} 200u)

.options method=gear reltol=1e-4
.tran 20p {t_end}

.control
save v(bl) v(blb) v(vwell)
run

* BL with the pull-down alone, then BL, BLB and VWELL settled with the fuse current
meas tran bl_0ua_v find v(bl) at=29n
meas tran bl_200ua_v find v(bl) at=59.9n
meas tran blb_v find v(blb) at=59.9n
meas tran vwell_v find v(vwell) at=59.9n
.endc
.end
