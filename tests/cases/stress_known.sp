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

.subckt column bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl vss
xr0 bl blb sl fg0 vss otp_cell
xr1 bl blb sl fg1 vss otp_cell
xr2 bl blb sl fg2 vss otp_cell
xr3 bl blb sl fg3 vss otp_cell
xr4 bl blb sl fg4 vss otp_cell
xr5 bl blb sl fg5 vss otp_cell
xr6 bl blb sl fg6 vss otp_cell
xr7 bl blb sl fg7 vss otp_cell
xr8 bl blb sl fg8 vss otp_cell
xr9 bl blb sl fg9 vss otp_cell
xr10 bl blb sl fg10 vss otp_cell
xr11 bl blb sl fg11 vss otp_cell
xr12 bl blb sl fg12 vss otp_cell
xr13 bl blb sl fg13 vss otp_cell
xr14 bl blb sl fg14 vss otp_cell
xr15 bl blb sl fg15 vss otp_cell
.ends

* eight columns, an lv device with a known peak, and a replica fuse with its gate on VSS
.subckt macro bl blb sl a g node
xcol0 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol1 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol2 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol3 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol4 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol5 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol6 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xcol7 bl blb fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 sl 0 column
xlv a g 0 0 sg13_lv_nmos w=1u l=0.13u
xreplica node 0 node 0 sg13_lv_nmos w=0.15u l=0.13u
.ends

xdut bl blb sl a g node macro

* bitline and row levels
vbl bl 0 1.8
vblb blb 0 1.8
vsl sl 0 0
vfg0 xdut.fg0 0 0
vfg1 xdut.fg1 0 3.6
vfg2 xdut.fg2 0 1.8
vfg3 xdut.fg3 0 3.0
vfg4 xdut.fg4 0 0.5
vfg5 xdut.fg5 0 2.2
vfg6 xdut.fg6 0 -1.0

* fuse nodes of column 0
vn0 xdut.xcol0.xr0.fbl 0 1.8
vn0b xdut.xcol0.xr0.fblb 0 0.9
vn1 xdut.xcol0.xr1.fbl 0 0
vn1b xdut.xcol0.xr1.fblb 0 3.2
vn2 xdut.xcol0.xr2.fbl 0 3.6
vn2b xdut.xcol0.xr2.fblb 0 1.8
vn3 xdut.xcol0.xr3.fbl 0 1.0
vn3b xdut.xcol0.xr3.fblb 0 0
vn4 xdut.xcol0.xr4.fbl 0 0
vn4b xdut.xcol0.xr4.fblb 0 0
vn5 xdut.xcol0.xr5.fbl 0 1.8
vn5b xdut.xcol0.xr5.fblb 0 0.3
vn6 xdut.xcol0.xr6.fbl 0 -0.6
vn6b xdut.xcol0.xr6.fblb 0 0.5

* an lv device with a peak of 1.25 V at 6 ns, and the replica fuse's node at 0.7 V
va a 0 pwl(0 0 2n 1.0 6n 1.25 7n 1.0)
vg g 0 0.25
vnode node 0 0.7

.control
tran 0.1n 10n
write $inputdir/stress_known.raw
.endc
.end
