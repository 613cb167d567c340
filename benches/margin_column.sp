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
