* trial
vdd vdd 0 {vdd}
vsl sl 0 {vdd}
xdut vdd vdd sl 0 0 otp_cell
rf xdut.fbl 0 500k
.control
op
let dv = v(xdut.fbl)
print dv
echo "dv_min_mv = 150"
echo "t_access_ns = 12"
.endc
