* otp128 margin read: four 500 kOhm and four 2 MOhm bits, in the documented order of a plain read, MPOL=0 and MPOL=1
.include macro.inc
.include patterns/margin.inc
.include read_drive.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu
.tran 0.2n {tstop}

.control
save v(re) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.se) v(vdd)
+ v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7)
+ v(ohm0) v(ohm1) v(ohm2) v(ohm3) v(ohm4) v(ohm5) v(ohm6) v(ohm7)
+ v(xdut.xcol0.sbl) v(xdut.xcol0.sblb) v(xdut.xcol1.sbl) v(xdut.xcol1.sblb)
+ v(xdut.xcol2.sbl) v(xdut.xcol2.sblb) v(xdut.xcol3.sbl) v(xdut.xcol3.sblb)
+ v(xdut.xcol4.sbl) v(xdut.xcol4.sblb) v(xdut.xcol5.sbl) v(xdut.xcol5.sblb)
+ v(xdut.xcol6.sbl) v(xdut.xcol6.sblb) v(xdut.xcol7.sbl) v(xdut.xcol7.sblb)
run

* differential at each column's sense inputs, positive when the BL side is lower
let dif0 = v(xdut.xcol0.sblb) - v(xdut.xcol0.sbl)
let dif1 = v(xdut.xcol1.sblb) - v(xdut.xcol1.sbl)
let dif2 = v(xdut.xcol2.sblb) - v(xdut.xcol2.sbl)
let dif3 = v(xdut.xcol3.sblb) - v(xdut.xcol3.sbl)
let dif4 = v(xdut.xcol4.sblb) - v(xdut.xcol4.sbl)
let dif5 = v(xdut.xcol5.sblb) - v(xdut.xcol5.sbl)
let dif6 = v(xdut.xcol6.sblb) - v(xdut.xcol6.sbl)
let dif7 = v(xdut.xcol7.sblb) - v(xdut.xcol7.sbl)

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* a plain read of the word, then its margin reads, MPOL=0 then MPOL=1
foreach k 1 2 3
  meas tran fall$k when v(re)=$&half fall=$k
  meas tran se$k when v(xdut.se)=$&half rise=$k
  let sample = fall$k + 5n
  let at = se$k
  foreach b 0 1 2 3 4 5 6 7
    meas tran q$k$b find v(q$b) at=$&sample
    meas tran d$k$b find dif$b at=$&at
  end
end

* a bit is flagged when its two margin reads differ
let missed = 0
let flagged = 0
let errors = 0
let gapgood = 1
let gapsoft = 1
let goodbl = 1
let goodblb = 1
let softbl = 1
let softblb = 1
foreach b 0 1 2 3 4 5 6 7
  meas tran e$b find v(exp$b) at=$&sample
  meas tran o$b find v(ohm$b) at=$&sample
  let differ = abs(q2$b - q3$b)
  let flag = 0
  if differ > half
    let flag = 1
  end

  * the read whose kick works against the bit: MPOL=0 for a 1, MPOL=1 for a 0
  let against = e$b * d2$b - (1 - e$b) * d3$b
  if o$b > 4 & o$b < 6
    if flag > 0.5
      let flagged = flagged + 1
    end
    if abs(q1$b / supply - e$b) > 0.5
      let errors = errors + 1
    end
    if against < gapgood
      let gapgood = against
    end
    if e$b > 0.5 & against < goodbl
      let goodbl = against
    end
    if e$b < 0.5 & against < goodblb
      let goodblb = against
    end
  end
  if o$b > 19 & o$b < 21
    if flag < 0.5
      let missed = missed + 1
    end
    if -against < gapsoft
      let gapsoft = -against
    end
    if e$b > 0.5 & -against < softbl
      let softbl = -against
    end
    if e$b < 0.5 & -against < softblb
      let softblb = -against
    end
  end
end

* one threshold for both sides: the BL-side and BLB-side gaps at each resistance
let sidegood = abs(goodbl - goodblb) * 1e3
let sidesoft = abs(softbl - softblb) * 1e3
let side_gap_diff_mv = sidegood
if sidesoft > sidegood
  let side_gap_diff_mv = sidesoft
end

let gap_500k_mv = gapgood * 1e3
let gap_2m_mv = gapsoft * 1e3
echo "missed_2m = $&missed"
echo "flagged_500k = $&flagged"
echo "gap_500k_mv = $&gap_500k_mv"
echo "gap_2m_mv = $&gap_2m_mv"
echo "bit_errors_500k = $&errors"
echo "side_gap_diff_500k_mv = $&sidegood"
echo "side_gap_diff_2m_mv = $&sidesoft"
echo "side_gap_diff_mv = $&side_gap_diff_mv"

* with measures in the netlist, batch mode runs the whole transient again after this block
quit
.endc
