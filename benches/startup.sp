OLACOUNT startup bench: step settling after power-up from zero supply
* ----------------------------------------------------------------------------
* startup.sp               step settling after power-up from zero supply
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice

* ---- supplies --------------------------------------------------------------
* The supplies and the cathode ramp from zero over 1 us; the cathode follows
* so that the SPAD's excess bias never runs ahead of the pixel's supply.
* Parameter on = 1 starts them at full value for the reference run below.
.param ramp = 1u
.param on = 0
VDD   vdd  0 PWL(0 {on*vdd} {ramp} {vdd})
VCOL  vcol 0 PWL(0 {on*vdd} {ramp} {vdd})
VK    cath 0 PWL(0 {on*(12 + vex)} {ramp} {12 + vex})
XSPAD cath anode ph olacount_spad
XDUT  anode gate rst sel iref col vdd 0 olacount_pixel
XIREF vdd iref olacount_iref

* ---- column ----------------------------------------------------------------
* The column block on its ramping supply, clamped, biased from IBIAS alone.
XCOLUMN col ibias vref vcol out vcol 0 olacount_column
XIBIAS  vcol ibias olacount_ibias
VVREF   vrefsrc 0 PWL(0 {on*vref} {ramp} {vref})
RVREF   vrefsrc vref 1k
CVREF   vref 0 2p
CLINE   col 0 0.3p
COUT    out 0 0.5p

* ---- frame -----------------------------------------------------------------
* A 3 us frame repeats from the end of the ramp: RST high for 0.5 us, the
* gate opens 1 us after RST falls, four events 100 ns apart, read. RST is
* high through the ramp. Logic levels follow the rising supply, as a
* sequencer on the same VDD would drive them.
.param frame = 3u
.param e = 50p
VRL   rstl  0 PWL(0 1 {0.5u-e} 1 {0.5u+e} 0 {frame-2*e} 0 {frame} 1) r=0 td={ramp}
VGL   gatel 0 PWL(0 0 {1.5u-e} 0 {1.5u+e} 1 {1.9u-e} 1 {1.9u+e} 0 {frame} 0) r=0 td={ramp}
BRST  rsrc  0 V = v(vdd)*v(rstl)
BGATE gsrc  0 V = v(vdd)*v(gatel)
VSEL  ssrc  0 0
RR    rsrc  rst  1k
RG    gsrc  gate 1k
RS    ssrc  sel  1k

* ---- photons ---------------------------------------------------------------
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0
+ {1.55u-p} 0 {1.55u+p} 1 {1.55u+w} 1 {1.55u+w+2*p} 0
+ {1.65u-p} 0 {1.65u+p} 1 {1.65u+w} 1 {1.65u+w+2*p} 0
+ {1.75u-p} 0 {1.75u+p} 1 {1.75u+w} 1 {1.75u+w+2*p} 0
+ {1.85u-p} 0 {1.85u+p} 1 {1.85u+w} 1 {1.85u+w+2*p} 0
+ {frame} 0) r=0 td={ramp}

.control
* ---- reference run from the operating point --------------------------------
* Four frames with every supply at full value from the start. Its mean step
* over frames 2 to 4 checks that the power-up run has reached the same step
* and is not merely drifting slowly inside the 0.5% band.
save v(xdut.store) v(ph) v(gate) v(vdd)
alterparam on = 1
reset
tran 10p 13u 0 20n
let bad = 0
let nref = 3
let k = 1
let dsum = 0
while k < 4
  let n1 = 4*k + 1
  let n4 = 4*k + 4
  let t1 = -999
  let t4 = -999
  meas tran t1 WHEN v(ph)=0.5 RISE=$&n1
  meas tran t4 WHEN v(ph)=0.5 RISE=$&n4
  if t1 = -999
    echo "ERROR: reference run: photon $&n1 not found"
    quit 1
  end
  if t4 = -999
    echo "ERROR: reference run: photon $&n4 not found"
    quit 1
  end
  let tb = t1 - 5n
  let ta = t4 + 15n
  let mb = -999
  let ma = -999
  meas tran mb FIND v(xdut.store) AT=$&tb
  meas tran ma FIND v(xdut.store) AT=$&ta
  if mb = -999
    let bad = bad + 1
  end
  if ma = -999
    let bad = bad + 1
  end
  let dsum = dsum + (mb - ma)/4
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad STORE reads of the reference run failed"
  quit 1
end
let dcstep = dsum/nref
set dcsteps = "$&dcstep"

* ---- power-up run ----------------------------------------------------------
* uic with no initial conditions: every node starts at 0 V.
* Sixteen frames: the last ten give the settled step, so a pixel that took
* longer than about 18 us to settle stops the run with an error (every
* corner settled in its first frame on a run of 49 frames).
alterparam on = 0
reset
save v(xdut.store) v(ph) v(gate) v(vdd) v(out)
tran 10p 49.5u 0 20n uic
let bad = 0
let vfin = -999
meas tran vfin FIND v(vdd) AT=49u
if vfin = -999
  echo "ERROR: supply not read"
  quit 1
end
let vtop = vfin - 1m
let tsup = -999
meas tran tsup WHEN v(vdd)=$&vtop RISE=1
if tsup = -999
  echo "ERROR: the supply never reaches VDD"
  quit 1
end

* ---- column: clamped OUT within 1 mV of its final level ----------------------
let ofin = -999
meas tran ofin FIND v(out) AT=49u
if ofin = -999
  echo "ERROR: OUT not read"
  quit 1
end
let tm = time
let late = (tm gt tsup) * (tm lt 49u) * (abs(v(out) - ofin) ge 1m)
let olast = vecmax(tm * late)
let column_settle_us = 0
if olast > tsup
  let column_settle_us = (olast - tsup)*1e6
end
set r_column = "$&column_settle_us"

* ---- frame steps -----------------------------------------------------------
* Mean step of each frame, STORE read 5 ns before its first event and 15 ns
* after its fourth; GATE must be open at both.
let nfr = 16
let fstep = vector(16)
let tfirst = vector(16)
let ghalf = vfin/2
echo "# frame first_event_us step_mv" > startup_frames.txt
let k = 0
while k < nfr
  let n1 = 4*k + 1
  let n4 = 4*k + 4
  let t1 = -999
  let t4 = -999
  meas tran t1 WHEN v(ph)=0.5 RISE=$&n1
  meas tran t4 WHEN v(ph)=0.5 RISE=$&n4
  if t1 = -999
    echo "ERROR: photon $&n1 not found"
    quit 1
  end
  if t4 = -999
    echo "ERROR: photon $&n4 not found"
    quit 1
  end
  let tb = t1 - 5n
  let ta = t4 + 15n
  let mb = -999
  let ma = -999
  let g1 = -999
  let g4 = -999
  meas tran mb FIND v(xdut.store) AT=$&tb
  meas tran ma FIND v(xdut.store) AT=$&ta
  meas tran g1 FIND v(gate) AT=$&t1
  meas tran g4 FIND v(gate) AT=$&t4
  if mb = -999
    let bad = bad + 1
  end
  if ma = -999
    let bad = bad + 1
  end
  if g1 < ghalf
    echo "ERROR: GATE closed at photon $&n1"
    let bad = bad + 1
  end
  if g4 < ghalf
    echo "ERROR: GATE closed at photon $&n4"
    let bad = bad + 1
  end
  let fstep[k] = (mb - ma)/4
  let tfirst[k] = t1
  let tend = t4
  let t1us = t1*1e6
  let fsmv = fstep[k]*1000
  echo "$&k $&t1us $&fsmv" >> startup_frames.txt
  let k = k + 1
end
let tlast = tend + 1n
let phx = -999
meas tran phx MAX v(ph) FROM=$&tlast TO=49.5u
if phx = -999
  let bad = bad + 1
end
if phx > 0.5
  echo "ERROR: more photons than 16 frames of four"
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the startup bench failed"
  quit 1
end

* ---- settled step ----------------------------------------------------------
let nlast = 10
let tail = vector(10)
let k = 0
while k < nlast
  let tail[k] = fstep[nfr - nlast + k]
  let k = k + 1
end
let settled = mean(tail)
let spread = 100*(vecmax(tail) - vecmin(tail))/settled
if spread > 0.5
  echo "ERROR: not settled within the run: the last 10 frames spread $&spread %"
  quit 1
end
let dcstep = $dcsteps
let dcdev = 100*abs(settled/dcstep - 1)
if dcdev > 1
  let lastmv = settled*1000
  let refmv = dcstep*1000
  echo "ERROR: not settled within the run: last frames $&lastmv mV a step, reference run $&refmv mV"
  quit 1
end

* ---- settling time ---------------------------------------------------------
let dev = 100*abs(fstep/settled - 1)
let first = 0
let k = 0
while k < nfr
  if dev[k] > 1
    let first = k + 1
  end
  let k = k + 1
end
let settle = (tfirst[first] - tsup)*1e6
let settledmv = settled*1000
let dcmv = dcstep*1000
let firstmv = fstep[0]*1000
let firstdev = dev[0]
echo "settle_us = $&settle"
echo "settled_step_mv = $&settledmv"
echo "reference_step_mv = $&dcmv"
echo "first_frame_step_mv = $&firstmv"
echo "first_frame_dev_pct = $&firstdev"
echo "settled_spread_pct = $&spread"
echo "column_settle_us = $r_column"
.endc
.end
