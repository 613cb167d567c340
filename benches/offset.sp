* sense amplifier offset inside a column
.include ../cells/otp_column.spice

.param vd=0 rsource=20k
.param vcm={vdd-0.07}
vdd vdd 0 {vdd}

* bitlines from a resistive source
vbl blsrc 0 {vcm+vd/2000}
vblb blbsrc 0 {vcm-vd/2000}
rbl blsrc bl {rsource}
rblb blbsrc blb {rsource}

* controls through kit buffers
vse0 se0 0 pwl(0 0 1n 0 1.1n {vdd})
xbse se se0 vdd 0 sg13g2_buf_2
vhigh high 0 {vdd}
xbpre preb high vdd 0 sg13g2_buf_2
xbiso iso high vdd 0 sg13g2_buf_2
xbk0 kick0 high vdd 0 sg13g2_buf_2
xbk1 kick1 high vdd 0 sg13g2_buf_2
vlow low 0 0
xbisob isob low vdd 0 sg13g2_buf_2

* column with every row off
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso isob preb se kick0 kick1 q vdd vdd 0 otp_column

* output load
vclk clk 0 0
xff qff qn clk q vdd vdd 0 sg13g2_dfrbp_1
xwq q 0 cparasitic c=10f

.control
* q is 1 when bl is below blb, so the trip point lies between lo and hi
set lo = -100
set hi = 100

alterparam vd = $lo
reset
tran 10p 3n
meas tran qlo find v(q) at=2.9n
set qlo = "$&qlo"
alterparam vd = $hi
reset
tran 10p 3n
meas tran qhi find v(q) at=2.9n
set qhi = "$&qhi"

* bisection
repeat 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vd = $mid
  reset
  tran 10p 3n
  meas tran qmid find v(q) at=2.9n
  if qmid > 0.5
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end

* report only a bracketed search
let vos = ($lo + $hi)/2
if $qlo > 0.5
  if $qhi < 0.5
    echo "vos_mv = $&vos"
  else
    echo "offset beyond the +-100 mV search range"
  end
else
  echo "offset beyond the +-100 mV search range"
end
.endc
.end
