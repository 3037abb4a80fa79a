OLACOUNT interval bench: step against the time since the previous event
* ----------------------------------------------------------------------------
* interval.sp              step against the time since the previous event
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

* ---- schedule --------------------------------------------------------------
* Every pair (a, b) follows 20 us without an event, and b follows a by d1 to
* d5. In pairs 1, 3, 5, 7 and 9 both events are in the gate; in pairs 2, 4,
* 6, 8 and 10 event a is outside it. Event last is a lone event.
.param idle = 20u
.param d1 = 20n
.param d2 = 60n
.param d3 = 200n
.param d4 = 1u
.param d5 = 10u
.param a1 = {0.5u + idle}
.param b1 = {a1 + d1}
.param a2 = {b1 + idle}
.param b2 = {a2 + d1}
.param a3 = {b2 + idle}
.param b3 = {a3 + d2}
.param a4 = {b3 + idle}
.param b4 = {a4 + d2}
.param a5 = {b4 + idle}
.param b5 = {a5 + d3}
.param a6 = {b5 + idle}
.param b6 = {a6 + d3}
.param a7 = {b6 + idle}
.param b7 = {a7 + d4}
.param a8 = {b7 + idle}
.param b8 = {a8 + d4}
.param a9 = {b8 + idle}
.param b9 = {a9 + d5}
.param a10 = {b9 + idle}
.param b10 = {a10 + d5}
.param last = {b10 + idle}

* ---- gate ------------------------------------------------------------------
* GATE couples about 10 aF onto STORE in the drawn tile, 0.2 mV an edge,
* which cancels over each window. So that no step reads one edge alone,
* a window holds both samples of every event it holds: in
* pairs with both events inside it opens 10 ns before a and closes 20 ns
* after b; where a lies outside it opens 2 ns before b and closes 10 ns after
* b, both within b's samples.
.param e  = 50p
.param go = 10n
.param gc = 20n
.param bo = 2n
.param bc = 10n
VGATE gsrc 0 PWL(0 0
+ {a1-go-e} 0 {a1-go+e} {vdd} {b1+gc-e} {vdd} {b1+gc+e} 0
+ {b2-bo-e} 0 {b2-bo+e} {vdd} {b2+bc-e} {vdd} {b2+bc+e} 0
+ {a3-go-e} 0 {a3-go+e} {vdd} {b3+gc-e} {vdd} {b3+gc+e} 0
+ {b4-bo-e} 0 {b4-bo+e} {vdd} {b4+bc-e} {vdd} {b4+bc+e} 0
+ {a5-go-e} 0 {a5-go+e} {vdd} {b5+gc-e} {vdd} {b5+gc+e} 0
+ {b6-bo-e} 0 {b6-bo+e} {vdd} {b6+bc-e} {vdd} {b6+bc+e} 0
+ {a7-go-e} 0 {a7-go+e} {vdd} {b7+gc-e} {vdd} {b7+gc+e} 0
+ {b8-bo-e} 0 {b8-bo+e} {vdd} {b8+bc-e} {vdd} {b8+bc+e} 0
+ {a9-go-e} 0 {a9-go+e} {vdd} {b9+gc-e} {vdd} {b9+gc+e} 0
+ {b10-bo-e} 0 {b10-bo+e} {vdd} {b10+bc-e} {vdd} {b10+bc+e} 0
+ {last-go-e} 0 {last-go+e} {vdd} {last+gc-e} {vdd} {last+gc+e} 0)
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0

* ---- photons ---------------------------------------------------------------
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0
+ {a1-p} 0 {a1+p} 1 {a1+w} 1 {a1+w+2*p} 0 {b1-p} 0 {b1+p} 1 {b1+w} 1 {b1+w+2*p} 0
+ {a2-p} 0 {a2+p} 1 {a2+w} 1 {a2+w+2*p} 0 {b2-p} 0 {b2+p} 1 {b2+w} 1 {b2+w+2*p} 0
+ {a3-p} 0 {a3+p} 1 {a3+w} 1 {a3+w+2*p} 0 {b3-p} 0 {b3+p} 1 {b3+w} 1 {b3+w+2*p} 0
+ {a4-p} 0 {a4+p} 1 {a4+w} 1 {a4+w+2*p} 0 {b4-p} 0 {b4+p} 1 {b4+w} 1 {b4+w+2*p} 0
+ {a5-p} 0 {a5+p} 1 {a5+w} 1 {a5+w+2*p} 0 {b5-p} 0 {b5+p} 1 {b5+w} 1 {b5+w+2*p} 0
+ {a6-p} 0 {a6+p} 1 {a6+w} 1 {a6+w+2*p} 0 {b6-p} 0 {b6+p} 1 {b6+w} 1 {b6+w+2*p} 0
+ {a7-p} 0 {a7+p} 1 {a7+w} 1 {a7+w+2*p} 0 {b7-p} 0 {b7+p} 1 {b7+w} 1 {b7+w+2*p} 0
+ {a8-p} 0 {a8+p} 1 {a8+w} 1 {a8+w+2*p} 0 {b8-p} 0 {b8+p} 1 {b8+w} 1 {b8+w+2*p} 0
+ {a9-p} 0 {a9+p} 1 {a9+w} 1 {a9+w+2*p} 0 {b9-p} 0 {b9+p} 1 {b9+w} 1 {b9+w+2*p} 0
+ {a10-p} 0 {a10+p} 1 {a10+w} 1 {a10+w+2*p} 0 {b10-p} 0 {b10+p} 1 {b10+w} 1 {b10+w+2*p} 0
+ {last-p} 0 {last+p} 1 {last+w} 1 {last+w+2*p} 0)

.control
save v(xdut.store) v(ph) v(anode) v(gate) v(vdd)
tran 10p 243.2u 0 20n

* ---- events ----------------------------------------------------------------
* Event times come from the photon source itself, so the schedule is written
* once. STORE is read 5 ns before and 15 ns after each photon, which keeps
* droop out of the steps and still fits between events 20 ns apart.
let nev = 21
let tph = vector(21)
let sb = vector(21)
let sa = vector(21)
let gst = vector(21)
let bad = 0
let vsup = -999
meas tran vsup FIND v(vdd) AT=0.1u
if vsup = -999
  let bad = bad + 1
end
let k = 0
while k < nev
  let kk = k + 1
  let tk = -999
  meas tran tk WHEN v(ph)=0.5 RISE=$&kk
  if tk = -999
    echo "ERROR: photon $&kk not found"
    quit 1
  end
  let tb = tk - 5n
  let ta = tk + 15n
  let tp = tk + 2n
  let mb = -999
  let ma = -999
  let mg = -999
  let mp = -999
  meas tran mb FIND v(xdut.store) AT=$&tb
  meas tran ma FIND v(xdut.store) AT=$&ta
  meas tran mg FIND v(gate) AT=$&tk
  meas tran mp MAX v(anode) FROM=$&tk TO=$&tp
  if mb = -999
    let bad = bad + 1
  end
  if ma = -999
    let bad = bad + 1
  end
  if mg = -999
    let bad = bad + 1
  end
  if mp = -999
    let bad = bad + 1
  end
  if mp < 0.5
    echo "ERROR: no avalanche at photon $&kk (anode peak $&mp V)"
    let bad = bad + 1
  end
  let tph[k] = tk
  let sb[k] = mb
  let sa[k] = ma
  let gst[k] = mg
  let k = k + 1
end
let tx = tph[20] + 1n
let phx = -999
meas tran phx MAX v(ph) FROM=$&tx TO=243.2u
if phx = -999
  let bad = bad + 1
end
if phx > 0.5
  echo "ERROR: more than 21 photons in the run"
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the interval bench failed"
  quit 1
end

* ---- gate state at each photon ---------------------------------------------
* Events 2j and 2j+1 are a and b of pair j+1; only a of an even pair may see
* GATE closed.
let ghalf = vsup/2
let k = 0
while k < nev
  let expect = 1
  let pair = floor(k/2)
  if (pair - 2*floor(pair/2)) = 1
    if (k - 2*pair) = 0
      let expect = 0
    end
  end
  let isopen = gst[k] gt ghalf
  if isopen ne expect
    echo "ERROR: GATE is not as scheduled at event $&k"
    quit 1
  end
  let k = k + 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
let event = vector(21)
setscale event
set wr_singlescale
set appendwrite
echo "# event store_before_v store_after_v" > interval_samples.txt
wrdata interval_samples.txt sb sa
.endc
.end
