* fuse device threshold against source-to-body voltage, for the stress measurement
.param vsb=0
vd d 0 0.05
vg g 0 0
vs s 0 0
vb b 0 {-vsb}
xfuse d g s b sg13_lv_nmos w=0.15u l=0.13u

.control
* threshold where the drain current reaches 100 nA x W/L
dc vg 0 1.5 0.005
let target = 100n * 0.15 / 0.13
meas dc vt_0v_v when i(vd)=-target
echo "vt_0v_v = $&vt_0v_v"

alterparam vsb=0.9
reset
dc vg 0 1.5 0.005
let target = 100n * 0.15 / 0.13
meas dc vt_0v9_v when i(vd)=-target
echo "vt_0v9_v = $&vt_0v9_v"

alterparam vsb=1.8
reset
dc vg 0 1.5 0.005
let target = 100n * 0.15 / 0.13
meas dc vt_1v8_v when i(vd)=-target
echo "vt_1v8_v = $&vt_1v8_v"
.endc
