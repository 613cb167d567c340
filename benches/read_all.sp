* otp128 read of four of the sixteen words, 100 kOhm and 500 kOhm fuses mixed on both sides
.include macro.inc
.include patterns/read_all_0.inc
.include read_drive.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu
.tran 0.2n {tstop}

.control
save v(re) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
+ v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7)
run

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let errors = 0

* each word sampled in the precharge that follows its read
foreach k 1 2 3 4
  meas tran fall$k when v(re)=$&half fall=$k
  let sample = fall$k + 5n
  foreach b 0 1 2 3 4 5 6 7
    meas tran q$k$b find v(q$b) at=$&sample
    meas tran e$k$b find v(exp$b) at=$&sample
    if abs(q$k$b / supply - e$k$b) > 0.5
      let errors = errors + 1
    end
  end
end

echo "bit_errors = $&errors"

* with measures in the netlist, batch mode runs the whole transient again after this block
quit
.endc
