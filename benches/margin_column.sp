* otp128 column margin read: 500 kOhm and 2 MOhm bits on either side, read plain, with MPOL=0 and with MPOL=1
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

    * flagged when the two margin reads differ
    let flag = 0
    if abs(q2 - q3) > half
      let flag = 1
    end

    * the read whose kick works against the bit: MPOL=0 for a 1, MPOL=1 for a 0
    let against = $data * d2 - (1 - $data) * d3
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
