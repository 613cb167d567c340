* fuse device gate current: 2.2 V over a node at 1.8 V, 0.4 V over 0 V, and 2.2 V over 0 V
vgate1 gate1 0 2.2
vnode1 node1 0 1.8
xfuse1 node1 gate1 node1 0 sg13_lv_nmos w=0.15u l=0.13u

vgate2 gate2 0 0.4
vnode2 node2 0 0
xfuse2 node2 gate2 node2 0 sg13_lv_nmos w=0.15u l=0.13u

vgate3 gate3 0 2.2
vnode3 node3 0 0
xfuse3 node3 gate3 node3 0 sg13_lv_nmos w=0.15u l=0.13u

.control
op
let gate_2v2_on_1v8_pa = -i(vgate1) * 1e12
let gate_0v4_on_0v_pa = -i(vgate2) * 1e12
let gate_2v2_on_0v_pa = -i(vgate3) * 1e12
echo "gate_2v2_on_1v8_pa = $&gate_2v2_on_1v8_pa"
echo "gate_0v4_on_0v_pa = $&gate_0v4_on_0v_pa"
echo "gate_2v2_on_0v_pa = $&gate_2v2_on_0v_pa"
.endc
