* otp128 read: untimed 0xAA, 0x55 and 0xAA at 500 kOhm, 0x55 with seven 100 kOhm bits, 0xAA at 100 kOhm
.include macro.inc
.include patterns/read.inc
.include read_drive.inc

* a 1 TOhm shunt holds the floating fuse nodes through the power-up
.options method=gear reltol=1e-3 rshunt=1e12 klu
* the run goes on past the last read to the strobe edge that ends its energy window
.tran 0.2n {tstop + 2n}

.control
save v(re) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.se) v(xdut.sl1) v(vdd)
+ v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7)
+ v(ohm0) v(ohm1) v(ohm2) v(ohm3) v(ohm4) v(ohm5) v(ohm6) v(ohm7)
+ v(xdut.xcol0.sbl) v(xdut.xcol0.sblb) v(xdut.xcol1.sbl) v(xdut.xcol1.sblb)
+ v(xdut.xcol2.sbl) v(xdut.xcol2.sblb) v(xdut.xcol3.sbl) v(xdut.xcol3.sblb)
+ v(xdut.xcol4.sbl) v(xdut.xcol4.sblb) v(xdut.xcol5.sbl) v(xdut.xcol5.sblb)
+ v(xdut.xcol6.sbl) v(xdut.xcol6.sblb) v(xdut.xcol7.sbl) v(xdut.xcol7.sblb)
+ i(vdd) i(vpp) i(vbl)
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
let errors = 0
let dvmin = 1
let dvmax = -1
let access = 0
let energy = 0

* read k: strobe edges, Q sampled in the precharge that follows
foreach k 1 2 3 4 5
  meas tran rise$k when v(re)=$&half rise=$k
  meas tran fall$k when v(re)=$&half fall=$k
  let sample = fall$k + 5n
  let late = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran q$k$b find v(q$b) at=$&sample
    meas tran e$k$b find v(exp$b) at=$&sample
    if abs(q$k$b / supply - e$k$b) > 0.5
      let errors = errors + 1
    end
  end

  * timed reads: every Q toggles, the last crossing is the access time
  if $k > 1
    let from = rise$k
    let to = fall$k
    foreach b 0 1 2 3 4 5 6 7
      meas tran t$k$b when v(q$b)=$&half cross=1 from=$&from to=$&to
      if t$k$b - rise$k > late
        let late = t$k$b - rise$k
      end
    end
    if late > access
      let access = late
    end

    * energy from all supplies, one strobe edge to the next
    let following = $k + 1
    meas tran edge$k when v(re)=$&half rise=$&following
    let from = rise$k
    let to = edge$k
    meas tran qvdd$k integ i(vdd) from=$&from to=$&to
    meas tran qvpp$k integ i(vpp) from=$&from to=$&to
    meas tran qvbl$k integ i(vbl) from=$&from to=$&to
    let energy$k = -supply * (qvdd$k + qvpp$k + qvbl$k)
    if energy$k > energy
      let energy = energy$k
    end

    * differential at the sense inputs on each 500 kOhm bit, signed so that right is positive
    meas tran se$k when v(xdut.se)=$&half rise=$k
    let at = se$k
    foreach b 0 1 2 3 4 5 6 7
      meas tran d$k$b find dif$b at=$&at
      meas tran o$k$b find v(ohm$b) at=$&at
      let signed = (2 * e$k$b - 1) * d$k$b
      if o$k$b > 4 & o$k$b < 6
        if signed < dvmin
          let dvmin = signed
        end
        if signed > dvmax
          let dvmax = signed
        end
      end
    end
  end
end

* FG of row 3 in read 4, where seven 100 kOhm fuses and one 500 kOhm fuse return their
* current through its pull-downs, against V_N on the 500 kOhm fuse
let from = rise4
let to = fall4
meas tran fgpeak max v(xdut.fg3) from=$&from to=$&to
meas tran vnpeak max v(xdut.xcol7.xr3_fblb) from=$&from to=$&to
let fg_rise_pct = 100 * fgpeak / vnpeak
echo "fg_rise_pct = $&fg_rise_pct"

* SL of row 1 within 1% of VDD
let slhigh = 0.99 * supply
meas tran slup when v(xdut.sl1)=$&slhigh rise=1
let tsl = slup - rise2

let t_access_ns = access * 1e9
let dv_min_mv = dvmin * 1e3
let dv_max_mv = dvmax * 1e3
let t_sl_ns = tsl * 1e9
let energy_pj = energy * 1e12
let energy_first_pj = energy2 * 1e12
let energy_last_pj = energy5 * 1e12
echo "t_access_ns = $&t_access_ns"
echo "dv_min_mv = $&dv_min_mv"
echo "dv_max_mv = $&dv_max_mv"
echo "bit_errors = $&errors"
echo "t_sl_ns = $&t_sl_ns"
echo "energy_pj = $&energy_pj"
echo "energy_first_pj = $&energy_first_pj"
echo "energy_last_pj = $&energy_last_pj"

* with measures in the netlist, batch mode runs the whole transient again after this block
quit
.endc
