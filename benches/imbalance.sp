* otp128 column margin imbalance: a 500 kOhm bit on either side, plain and margin reads
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* a plain read, MPOL=0, MPOL=1 and a plain read again
vmrg mrg_src 0 pwl(0 0 82.45n 0 82.55n {vdd} 182.45n {vdd} 182.55n 0)
vmpol mpol_src 0 pwl(0 0 132.45n 0 132.55n {vdd} 182.45n {vdd} 182.55n 0)

* fuses of row 0 and of the idle rows, set for each case by alterparam
* A resistor cannot be taken out between runs, so an unbroken side gets 1 POhm,
* a thousandth of the conductance that the 1 TOhm shunt puts on every node.
.param rbl=500k rblb=1e15 rowsbl=1e15 rowsblb=100k
rfuse0 xcol.xr0_fbl fg0 {rbl}
rfuseb0 xcol.xr0_fblb fg0 {rblb}
rfuse1 xcol.xr1_fbl fg1 {rowsbl}
rfuseb1 xcol.xr1_fblb fg1 {rowsblb}
rfuse2 xcol.xr2_fbl fg2 {rowsbl}
rfuseb2 xcol.xr2_fblb fg2 {rowsblb}
rfuse3 xcol.xr3_fbl fg3 {rowsbl}
rfuseb3 xcol.xr3_fblb fg3 {rowsblb}
rfuse4 xcol.xr4_fbl fg4 {rowsbl}
rfuseb4 xcol.xr4_fblb fg4 {rowsblb}
rfuse5 xcol.xr5_fbl fg5 {rowsbl}
rfuseb5 xcol.xr5_fblb fg5 {rowsblb}
rfuse6 xcol.xr6_fbl fg6 {rowsbl}
rfuseb6 xcol.xr6_fblb fg6 {rowsblb}
rfuse7 xcol.xr7_fbl fg7 {rowsbl}
rfuseb7 xcol.xr7_fblb fg7 {rowsblb}
rfuse8 xcol.xr8_fbl fg8 {rowsbl}
rfuseb8 xcol.xr8_fblb fg8 {rowsblb}
rfuse9 xcol.xr9_fbl fg9 {rowsbl}
rfuseb9 xcol.xr9_fblb fg9 {rowsblb}
rfuse10 xcol.xr10_fbl fg10 {rowsbl}
rfuseb10 xcol.xr10_fblb fg10 {rowsblb}
rfuse11 xcol.xr11_fbl fg11 {rowsbl}
rfuseb11 xcol.xr11_fblb fg11 {rowsblb}
rfuse12 xcol.xr12_fbl fg12 {rowsbl}
rfuseb12 xcol.xr12_fblb fg12 {rowsblb}
rfuse13 xcol.xr13_fbl fg13 {rowsbl}
rfuseb13 xcol.xr13_fblb fg13 {rowsblb}
rfuse14 xcol.xr14_fbl fg14 {rowsbl}
rfuseb14 xcol.xr14_fblb fg14 {rowsblb}
rfuse15 xcol.xr15_fbl fg15 {rowsbl}
rfuseb15 xcol.xr15_fblb fg15 {rowsblb}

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
