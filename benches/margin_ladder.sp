* otp128 column margin ladder: 600 kOhm to 1.6 MOhm in 100 kOhm steps on either side, read plain, with MPOL=0 and with MPOL=1
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* the documented order: a plain read, then MPOL=0 and MPOL=1, each set up halfway
* through the precharge before its read
vmrg mrg_src 0 pwl(0 0 82.45n 0 82.55n {vdd})
vmpol mpol_src 0 pwl(0 0 132.45n 0 132.55n {vdd})

.include column_fuses.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
save v(re) v(q) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb)

* each side in turn, the idle rows broken on the other
foreach data 1 0
  if $data > 0.5
    set side = bl
    set thresholdname = threshold_bl_kohm
    set flaggedname = first_flagged_bl_kohm
  else
    set side = blb
    set thresholdname = threshold_blb_kohm
    set flaggedname = first_flagged_blb_kohm
  end
  set lastohms = 0
  set lastgap = 0
  set threshold = 0
  set firstflag = 0
  foreach ohms 6e5 7e5 8e5 9e5 1e6 1.1e6 1.2e6 1.3e6 1.4e6 1.5e6 1.6e6
    if $data > 0.5
      alterparam rbl = $ohms
      alterparam rblb = 1e15
      alterparam rowsbl = 1e15
      alterparam rowsblb = 1e5
    else
      alterparam rbl = 1e15
      alterparam rblb = $ohms
      alterparam rowsbl = 1e5
      alterparam rowsblb = 1e15
    end
    reset
    tran 0.2n 190n

    let supply = v(vdd)[length(v(vdd)) - 1]
    let half = supply / 2
    let dif = v(xcol.sblb) - v(xcol.sbl)
    foreach k 1 2 3
      meas tran fall$k when v(re)=$&half fall=$k
      meas tran se$k when v(se)=$&half rise=$k
      let sample = fall$k + 5n
      let at = se$k
      meas tran q$k find v(q) at=$&sample
      meas tran d$k find dif at=$&at
    end
    let flag = 0
    if abs(q2 - q3) > half
      let flag = 1
    end
    let gap = ($data * d2 - (1 - $data) * d3) * 1e3
    let kohm = $ohms / 1e3
    echo "ladder $side $&kohm kOhm: gap $&gap mV, flagged $&flag"

    * the gap crosses zero at the threshold, interpolated between the steps
    if gap < 0 & $lastgap > 0 & $threshold < 1
      let at = $lastohms + ($ohms - $lastohms) * $lastgap / ($lastgap - gap)
      let at = at / 1e3
      set threshold = "$&at"
    end
    if flag > 0.5 & $firstflag < 1
      set firstflag = "$&kohm"
    end
    set lastohms = $ohms
    set lastgap = "$&gap"
  end
  echo "$thresholdname = $threshold"
  echo "$flaggedname = $firstflag"
end
.endc
.end
