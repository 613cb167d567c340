* otp128 column margin imbalance: a 500 kOhm bit on either side, plain and margin reads
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* a plain read, MPOL=0, MPOL=1 and a plain read again
vmrg mrg_src 0 pwl(0 0 82.45n 0 82.55n {vdd} 182.45n {vdd} 182.55n 0)
vmpol mpol_src 0 pwl(0 0 132.45n 0 132.55n {vdd} 182.45n {vdd} 182.55n 0)

.include column_fuses.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
save v(re) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb)
set low = 1000
set high = -1000
set shift = -1000
set mv = _mv

foreach data 1 0
  if $data > 0.5
    alterparam rbl = 5e5
    alterparam rblb = 1e15
    alterparam rowsbl = 1e15
    alterparam rowsblb = 1e5
  else
    alterparam rbl = 1e15
    alterparam rblb = 5e5
    alterparam rowsbl = 1e5
    alterparam rowsblb = 1e15
  end
  reset
  tran 0.2n 240n

  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply / 2
  let dif = v(xcol.sblb) - v(xcol.sbl)
  foreach k 1 2 3 4
    meas tran se$k when v(se)=$&half rise=$k
    let at = se$k
    meas tran d$k find dif at=$&at
  end

  * Reads 2 to 4 each follow a read of the same row, so their unbroken fuse node
  * starts from the same charge. The first read starts from 0 V, and gives only
  * the shift of a repeated read.
  let kick0 = (d4 - d2) * 1e3
  let kick1 = (d3 - d4) * 1e3
  let repeat = (2 * $data - 1) * (d4 - d1) * 1e3
  echo "imb_mpol0_$data$mv = $&kick0"
  echo "imb_mpol1_$data$mv = $&kick1"
  foreach value $&kick0 $&kick1
    if $value < $low
      set low = $value
    end
    if $value > $high
      set high = $value
    end
  end
  if repeat > $shift
    set shift = "$&repeat"
  end
end

let spread = $high - $low
echo "imb_min_mv = $low"
echo "imb_max_mv = $high"
echo "imb_spread_mv = $&spread"
echo "repeat_shift_mv = $shift"
.endc
.end
