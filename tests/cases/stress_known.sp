stress measurement, known answers
* stand-in device subcircuits: the measurement reads only the netlist and the node voltages
.subckt sg13_lv_nmos d g s b w=1u l=1u
rchannel d s 1g
rgate g b 1g
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u
rchannel d s 1g
rgate g b 1g
.ends

.subckt otp_cell bl blb sl fg vss
xsbl bl sl fbl vss sg13_hv_nmos w=0.6u l=0.6u
xfbl fbl fg fbl vss sg13_lv_nmos w=0.15u l=0.13u
xsblb blb sl fblb vss sg13_hv_nmos w=0.6u l=0.6u
xfblb fblb fg fblb vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt block bl blb sl fg0 fg1 fg2 fg3 fg4 fg5 a g
xr0 bl blb sl fg0 0 otp_cell
xr1 bl blb sl fg1 0 otp_cell
xr2 bl blb sl fg2 0 otp_cell
xr3 bl blb sl fg3 0 otp_cell
xr4 bl blb sl fg4 0 otp_cell
xr5 bl blb sl fg5 0 otp_cell
xlv a g 0 0 sg13_lv_nmos w=1u l=0.13u
.ends

xdut bl blb sl fg0 fg1 fg2 fg3 fg4 fg5 a g block

* row and bitline levels
vbl bl 0 1.8
vblb blb 0 1.8
vsl sl 0 0
vfg0 fg0 0 0
vfg1 fg1 0 3.6
vfg2 fg2 0 1.8
vfg3 fg3 0 3.0
vfg4 fg4 0 0.5
vfg5 fg5 0 2.3

* fuse nodes
vn0 xdut.xr0.fbl 0 1.8
vn0b xdut.xr0.fblb 0 0.9
vn1 xdut.xr1.fbl 0 1.8
vn1b xdut.xr1.fblb 0 3.2
vn2 xdut.xr2.fbl 0 3.6
vn2b xdut.xr2.fblb 0 1.8
vn3 xdut.xr3.fbl 0 1.0
vn3b xdut.xr3.fblb 0 0
vn4 xdut.xr4.fbl 0 0
vn4b xdut.xr4.fblb 0 0
vn5 xdut.xr5.fbl 0 1.8
vn5b xdut.xr5.fblb 0 0.3

* one lv device with a peak of 1.25 V at 6 ns
va a 0 pwl(0 0 2n 1.0 6n 1.25 7n 1.0)
vg g 0 0.25

.control
tran 0.1n 10n
write $inputdir/stress_known.raw
.endc
.end
