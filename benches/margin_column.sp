* otp128 column margin read: 500 kOhm and 2 MOhm bits on either side, MPOL=0 then MPOL=1
.include column.inc

.param tstart=40n tcycle=50n tstrobe=35n tedge=100p

* two margin reads in the tester's order, MPOL set up halfway through the precharge
vmrg mrg_src 0 {vdd}
vmpol mpol_src 0 pwl(0 0 82.45n 0 82.55n {vdd})

* fuses of row 0 and of the idle rows, set for each case by alterparam
* A resistor cannot be taken out between runs, so an unbroken side gets 1 POhm,
* a thousandth of the conductance that the 1 TOhm shunt puts on every node.
.param rbl=500k rblb=1e15 rowsbl=1e15 rowsblb=100k
rfuse0 xcol.xr0.fbl fg0 {rbl}
rfuseb0 xcol.xr0.fblb fg0 {rblb}
rfuse1 xcol.xr1.fbl fg1 {rowsbl}
rfuseb1 xcol.xr1.fblb fg1 {rowsblb}
rfuse2 xcol.xr2.fbl fg2 {rowsbl}
rfuseb2 xcol.xr2.fblb fg2 {rowsblb}
rfuse3 xcol.xr3.fbl fg3 {rowsbl}
rfuseb3 xcol.xr3.fblb fg3 {rowsblb}
rfuse4 xcol.xr4.fbl fg4 {rowsbl}
rfuseb4 xcol.xr4.fblb fg4 {rowsblb}
rfuse5 xcol.xr5.fbl fg5 {rowsbl}
rfuseb5 xcol.xr5.fblb fg5 {rowsblb}
rfuse6 xcol.xr6.fbl fg6 {rowsbl}
rfuseb6 xcol.xr6.fblb fg6 {rowsblb}
rfuse7 xcol.xr7.fbl fg7 {rowsbl}
rfuseb7 xcol.xr7.fblb fg7 {rowsblb}
rfuse8 xcol.xr8.fbl fg8 {rowsbl}
rfuseb8 xcol.xr8.fblb fg8 {rowsblb}
rfuse9 xcol.xr9.fbl fg9 {rowsbl}
rfuseb9 xcol.xr9.fblb fg9 {rowsblb}
rfuse10 xcol.xr10.fbl fg10 {rowsbl}
rfuseb10 xcol.xr10.fblb fg10 {rowsblb}
rfuse11 xcol.xr11.fbl fg11 {rowsbl}
rfuseb11 xcol.xr11.fblb fg11 {rowsblb}
rfuse12 xcol.xr12.fbl fg12 {rowsbl}
rfuseb12 xcol.xr12.fblb fg12 {rowsblb}
rfuse13 xcol.xr13.fbl fg13 {rowsbl}
rfuseb13 xcol.xr13.fblb fg13 {rowsblb}
rfuse14 xcol.xr14.fbl fg14 {rowsbl}
rfuseb14 xcol.xr14.fblb fg14 {rowsblb}
rfuse15 xcol.xr15.fbl fg15 {rowsbl}
rfuseb15 xcol.xr15.fblb fg15 {rowsblb}

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12

.control
save v(re) v(q) v(se) v(vdd) v(xcol.sbl) v(xcol.sblb)
set missed = 0
set flagged = 0
set errors = 0
set gapweak = 1
set gapsoft = 1

* each bit broken on one side, the idle rows broken on the other
foreach ohms 5e5 2e6
  foreach data 1 0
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
    tran 0.2n 140n

    let supply = v(vdd)[length(v(vdd)) - 1]
    let half = supply / 2
    let dif = v(xcol.sblb) - v(xcol.sbl)
    foreach k 1 2
      meas tran fall$k when v(re)=$&half fall=$k
      meas tran se$k when v(se)=$&half rise=$k
      let sample = fall$k + 5n
      let at = se$k
      meas tran q$k find v(q) at=$&sample
      meas tran d$k find dif at=$&at
    end

    * flagged when the two reads differ
    let flag = 0
    if abs(q1 - q2) > half
      let flag = 1
    end

    * the read whose kick works against the bit: MPOL=0 for a 1, MPOL=1 for a 0
    let against = $data * d1 - (1 - $data) * d2
    if $ohms < 1e6
      let flagged = $flagged + flag
      set flagged = "$&flagged"
      let wrong = 0
      if abs(q1 / supply - $data) > 0.5
        let wrong = 1
      end
      let errors = $errors + wrong
      set errors = "$&errors"
      if against < $gapweak
        set gapweak = "$&against"
      end
    else
      let missed = $missed + 1 - flag
      set missed = "$&missed"
      if -against < $gapsoft
        let gap = -against
        set gapsoft = "$&gap"
      end
    end
  end
end

let gap_500k_mv = $gapweak * 1e3
let gap_2m_mv = $gapsoft * 1e3
echo "missed_2m = $missed"
echo "flagged_500k = $flagged"
echo "gap_500k_mv = $&gap_500k_mv"
echo "gap_2m_mv = $&gap_2m_mv"
echo "bit_errors_500k = $errors"
.endc
.end
