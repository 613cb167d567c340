* otp128 row driver: one row enabled for a read, with the eight cells of the row as its load

.param tsel=10n trow=12n tedge=100p

* supplies of a read, powered up from 0 V as in the macro benches; vpp is tied to vdd
vdd vdd 0 pwl(0 0 2n {vdd})
vdrv vdrv 0 pwl(0 0 2n {vdd})

* controls through kit buffers from 100 ps edges
vlow low_src 0 0
vsel selb_src 0 pwl(0 0 2n {vdd} {tsel-tedge/2} {vdd} {tsel+tedge/2} 0)
vrow row_src 0 pwl(0 0 {trow-tedge/2} 0 {trow+tedge/2} {vdd})
xdrv_pgm pgm low_src vdrv 0 sg13g2_buf_2
xdrv_fgen fgen low_src vdrv 0 sg13g2_buf_2
xdrv_selb selb selb_src vdrv 0 sg13g2_buf_2
xdrv_row rowpre row_src vdrv 0 sg13g2_buf_2

* sel from the decoder's last gate, rowen from the timing block's buffer and wire
xsel sel selb selb vdd 0 sg13g2_nor2_1
xrowen rowen rowpre vdd 0 sg13g2_buf_8
xw_rowen rowen 0 cparasitic c=15f

* the driver and the row: eight cells, each with the sl and fg lines across its 9.6 um,
* and their bitlines precharged
xdut sel rowen fgen pgm sl fg vdd vdd 0 otp_rowdrv
xc1 vdd vdd sl fg 0 otp_cell
xc2 vdd vdd sl fg 0 otp_cell
xc3 vdd vdd sl fg 0 otp_cell
xc4 vdd vdd sl fg 0 otp_cell
xc5 vdd vdd sl fg 0 otp_cell
xc6 vdd vdd sl fg 0 otp_cell
xc7 vdd vdd sl fg 0 otp_cell
xc8 vdd vdd sl fg 0 otp_cell

* seven 100 kOhm fuses and one 500 kOhm fuse broken, which FG must sink
rfuse1 xc1.fbl fg 100k
rfuse2 xc2.fbl fg 100k
rfuse3 xc3.fbl fg 100k
rfuse4 xc4.fbl fg 100k
rfuse5 xc5.fbl fg 100k
rfuse6 xc6.fbl fg 100k
rfuse7 xc7.fbl fg 100k
rfuse8 xc8.fbl fg 500k

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12
.tran 0.02n 25n

.control
save v(rowen) v(sl) v(fg) v(vdd) v(xc1.fbl)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let top = supply * 0.99

meas tran t_row when v(rowen)=$&half rise=1
meas tran t_sl when v(sl)=$&top rise=1
let t_sl_ns = (t_sl - t_row) * 1e9

* fg in the read, 5 ns after sl has settled, against the node of a 100 kOhm fuse
let settled = t_sl + 5n
meas tran fg_read find v(fg) at=$&settled
meas tran node_read find v(xc1.fbl) at=$&settled
let fg_read_mv = fg_read * 1e3
let fg_read_pct = 100 * fg_read / node_read

echo "t_sl_ns = $&t_sl_ns"
echo "fg_read_mv = $&fg_read_mv"
echo "fg_read_pct = $&fg_read_pct"
.endc
.end
