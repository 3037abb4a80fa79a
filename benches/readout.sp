OLACOUNT readout bench: column settling between two rows, follower gain
* ----------------------------------------------------------------------------
* readout.sp               settling and gain of the readout alone
* ----------------------------------------------------------------------------
* Two readouts share the column: a previous row at the top of the STORE
* range and the row under test at its bottom, 48 counts of 13 mV lower.
.include cells/olacount_readout.spice
.include benches/lib/sources.spice
.param vtop = {vdd}
.param vbot = {vdd - 0.624}

VDD   vdd 0 {vdd}
VST   store 0 {vbot}
VSP   store_prev 0 {vtop}
XDUT  store sel col vdd 0 olacount_readout
XPREV store_prev sel_prev col vdd 0 olacount_readout
XLOAD col vdd 0 olacount_colload

* a third readout, always selected on a column of its own, for the gain
VSG   store_g 0 {vbot}
XGAIN store_g vdd col_g vdd 0 olacount_readout
XLOADG col_g vdd 0 olacount_colload

* the previous row hands over to the row under test at 2 us and takes the
* column back at 4 us; bench sources with 100 ps edges and 1 kohm
VSEL  ssrc 0 PWL(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
RS    ssrc sel 1k
VSELP psrc 0 PWL(0 {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
RSP   psrc sel_prev 1k

.control
save v(col) v(col_g) v(vdd)
tran 1n 6u 0 2n

* ---- settling: last time COL is 0.1 mV or more off its final level ----
let bad = 0
let cfall = -999
let crise = -999
meas tran cfall FIND v(col) AT=3.95u
meas tran crise FIND v(col) AT=5.95u
if cfall = -999
  let bad = bad + 1
end
if crise = -999
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures failed"
  quit 1
end
let tm = time
let win = (tm gt 2u) * (tm lt 3.95u)
let tlast = vecmax(tm * win * (abs(v(col) - cfall) ge 1e-4))
let settle_fall_ns = (tlast - 2u) * 1e9
let win = (tm gt 4u) * (tm lt 5.95u)
let tlast = vecmax(tm * win * (abs(v(col) - crise) ge 1e-4))
let settle_rise_ns = (tlast - 4u) * 1e9
if (settle_fall_ns le 0) or (settle_rise_ns le 0)
  echo "ERROR: COL never left its level at a row change"
  quit 1
end
let col_settle_ns = max(settle_fall_ns, settle_rise_ns)
let col_step_v = crise - cfall

set r_settle = "$&col_settle_ns"
set r_fall = "$&settle_fall_ns"
set r_rise = "$&settle_rise_ns"
set r_step = "$&col_step_v"
let vlo = v(vdd)[0] - 0.624
let vhi = v(vdd)[0]

* ---- gain: STORE swept over its range, SEL high ----
dc vsg $&vlo $&vhi 0.005
let gain = deriv(v(col_g))
let n = length(gain)
if n < 100
  echo "ERROR: STORE sweep gave $&n points"
  quit 1
end
* the derivative's end points are one-sided: drop two at each end
let last = n - 3
let inner = gain[2,$&last]
let sf_gain_min = vecmin(inner)
let sf_gain_max = vecmax(inner)

echo "col_settle_ns = $r_settle"
echo "settle_fall_ns = $r_fall"
echo "settle_rise_ns = $r_rise"
echo "col_step_v = $r_step"
echo "sf_gain_min = $&sf_gain_min"
echo "sf_gain_max = $&sf_gain_max"
.endc
.end
