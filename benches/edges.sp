OLACOUNT edges bench: events 0.2 ns inside and outside a 2 ns gate
* ----------------------------------------------------------------------------
* edges.sp                 events 0.2 ns inside and outside gate edges
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

* ---- windows ---------------------------------------------------------------
* One event per window, windows 200 ns apart from 1 us after reset. The first
* window only primes the pixel, so that every measured event follows another
* by exactly 200 ns. References (50 ns gate, event 20 ns in) alternate with
* the four tests (2 ns gate).
.param w0 = 1.5u
.param r1 = {w0 + 0.2u}
.param t1 = {w0 + 0.4u}
.param r2 = {w0 + 0.6u}
.param t2 = {w0 + 0.8u}
.param r3 = {w0 + 1.0u}
.param t3 = {w0 + 1.2u}
.param r4 = {w0 + 1.4u}
.param t4 = {w0 + 1.6u}
.param r5 = {w0 + 1.8u}
.param gw = 2n
.param dt = 0.2n
.param rw = 50n
.param rd = 20n

* ---- gate ------------------------------------------------------------------
* Edge times are the 50% points of the 100 ps source edges.
.param e = 50p
VGATE gsrc 0 PWL(0 0
+ {w0-e} 0 {w0+e} {vdd} {w0+rw-e} {vdd} {w0+rw+e} 0
+ {r1-e} 0 {r1+e} {vdd} {r1+rw-e} {vdd} {r1+rw+e} 0
+ {t1-e} 0 {t1+e} {vdd} {t1+gw-e} {vdd} {t1+gw+e} 0
+ {r2-e} 0 {r2+e} {vdd} {r2+rw-e} {vdd} {r2+rw+e} 0
+ {t2-e} 0 {t2+e} {vdd} {t2+gw-e} {vdd} {t2+gw+e} 0
+ {r3-e} 0 {r3+e} {vdd} {r3+rw-e} {vdd} {r3+rw+e} 0
+ {t3-e} 0 {t3+e} {vdd} {t3+gw-e} {vdd} {t3+gw+e} 0
+ {r4-e} 0 {r4+e} {vdd} {r4+rw-e} {vdd} {r4+rw+e} 0
+ {t4-e} 0 {t4+e} {vdd} {t4+gw-e} {vdd} {t4+gw+e} 0
+ {r5-e} 0 {r5+e} {vdd} {r5+rw-e} {vdd} {r5+rw+e} 0)
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0

* ---- photons ---------------------------------------------------------------
* tests: inside the opening edge, inside the closing edge, before the
* opening edge, after the closing edge
.param p = 10p
.param w = 50p
.param e1 = {t1 + dt}
.param e2 = {t2 + gw - dt}
.param e3 = {t3 - dt}
.param e4 = {t4 + gw + dt}
VPH   ph   0 PWL(0 0
+ {w0+rd-p} 0 {w0+rd+p} 1 {w0+rd+w} 1 {w0+rd+w+2*p} 0
+ {r1+rd-p} 0 {r1+rd+p} 1 {r1+rd+w} 1 {r1+rd+w+2*p} 0
+ {e1-p} 0 {e1+p} 1 {e1+w} 1 {e1+w+2*p} 0
+ {r2+rd-p} 0 {r2+rd+p} 1 {r2+rd+w} 1 {r2+rd+w+2*p} 0
+ {e2-p} 0 {e2+p} 1 {e2+w} 1 {e2+w+2*p} 0
+ {r3+rd-p} 0 {r3+rd+p} 1 {r3+rd+w} 1 {r3+rd+w+2*p} 0
+ {e3-p} 0 {e3+p} 1 {e3+w} 1 {e3+w+2*p} 0
+ {r4+rd-p} 0 {r4+rd+p} 1 {r4+rd+w} 1 {r4+rd+w+2*p} 0
+ {e4-p} 0 {e4+p} 1 {e4+w} 1 {e4+w+2*p} 0
+ {r5+rd-p} 0 {r5+rd+p} 1 {r5+rd+w} 1 {r5+rd+w+2*p} 0)

.control
save v(xdut.store) v(ph) v(anode) v(gate) v(vdd)
tran 10p 3.5u 0 5n

* ---- events ----------------------------------------------------------------
* Event times come from the photon source. STORE is read 5 ns before and
* 15 ns after each photon; a test's gate edges fall inside that span.
let nev = 10
let tph = vector(10)
let sb = vector(10)
let sa = vector(10)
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
  let mp = -999
  meas tran mb FIND v(xdut.store) AT=$&tb
  meas tran ma FIND v(xdut.store) AT=$&ta
  meas tran mp MAX v(anode) FROM=$&tk TO=$&tp
  if mb = -999
    let bad = bad + 1
  end
  if ma = -999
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
  let k = k + 1
end
let tx = tph[9] + 1n
let phx = -999
meas tran phx MAX v(ph) FROM=$&tx TO=3.5u
if phx = -999
  let bad = bad + 1
end
if phx > 0.5
  echo "ERROR: more than 10 photons in the run"
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the edges bench failed"
  quit 1
end

* ---- offsets at the pixel pin ----------------------------------------------
* Photon time against the GATE pin's own crossing of VDD/2; a schedule that
* misses 0.2 ns by more than 20 ps tests the wrong edge.
let ghalf = vsup/2
let offs = vector(4)
let j = 0
while j < 4
  let kt = 2*j + 2
  let tw = tph[kt] - 10n
  let tgr = -999
  let tgf = -999
  meas tran tgr WHEN v(gate)=$&ghalf RISE=1 TD=$&tw
  meas tran tgf WHEN v(gate)=$&ghalf FALL=1 TD=$&tw
  if tgr = -999
    echo "ERROR: gate opening of test $&j not found"
    quit 1
  end
  if tgf = -999
    echo "ERROR: gate closing of test $&j not found"
    quit 1
  end
  if j = 0
    let offs[j] = tph[kt] - tgr
  end
  if j = 1
    let offs[j] = tgf - tph[kt]
  end
  if j = 2
    let offs[j] = tgr - tph[kt]
  end
  if j = 3
    let offs[j] = tph[kt] - tgf
  end
  let j = j + 1
end
if vecmax(abs(offs - 0.2n)) > 20p
  echo "ERROR: an event lies more than 20 ps off 0.2 ns from its gate edge"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
let event = vector(10)
setscale event
set wr_singlescale
set appendwrite
echo "# event store_before_v store_after_v" > edges_samples.txt
wrdata edges_samples.txt sb sa

let offps = 1e12*offs
let o0 = offps[0]
let o1 = offps[1]
let o2 = offps[2]
let o3 = offps[3]
echo "# offsets from the gate pin's edges (ps): $&o0 $&o1 $&o2 $&o3"
.endc
.end
