OLACOUNT droop bench: 20 us holds at 0, 24 and 48 counts
* ----------------------------------------------------------------------------
* droop.sp                 20 us holds at 0, 24 and 48 counts
* ----------------------------------------------------------------------------
* Each hold starts at least 1 us after the last edge, with the gate closed.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

.param e = 50p
VGATE gsrc 0 PWL(0 0 {21.6u-e} 0 {21.6u+e} {vdd} {24.1u-e} {vdd} {24.1u+e} 0
+ {45.2u-e} 0 {45.2u+e} {vdd} {47.7u-e} {vdd} {47.7u+e} 0)
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0
* Photon trains are repeating PWL sources: ngspice's PULSE source misses
* pulses that are narrow against their period (a breakpoint lost to rounding).
* A window (0/1) keeps the train to two bursts of 24 events.
.param p = 10p
.param w = 50p
VTR   train 0 PWL(0 0 {50n-p} 0 {50n+p} 1 {50n+w} 1 {50n+w+2*p} 0 100n 0 r=0 td=21.65u)
VWIN  win   0 PWL(0 0 21.68u 0 21.69u 1 24.05u 1 24.06u 0 45.28u 0 45.29u 1 47.65u 1 47.66u 0)
BPH   ph    0 V = v(train)*v(win)

.control
save v(xdut.store)
tran 100p 68.8u 0 20n
let tl = vector(6)
let tl[0] = 1.5u
let tl[1] = 21.5u
let tl[2] = 25.1u
let tl[3] = 45.1u
let tl[4] = 48.7u
let tl[5] = 68.7u
let sv = vector(6)
let bad = 0
let k = 0
while k < 6
  let ts = tl[k]
  let ms = -999
  meas tran ms FIND v(xdut.store) AT=$&ts
  if ms = -999
    let bad = bad + 1
  end
  let sv[k] = ms
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad STORE reads of the droop bench failed"
  quit 1
end
let step = (sv[1] - sv[2])/24
let stepmv = step*1000
echo "step_mv_here = $&stepmv"
let k = 0
while k < 3
  let dr = abs(sv[2*k] - sv[2*k+1])
  let drs = dr/step
  let drmv = dr*1000
  echo "droop_mv = $&drmv"
  echo "droop_steps = $&drs"
  let k = k + 1
end
.endc
.end
