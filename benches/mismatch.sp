OLACOUNT mismatch bench: mean step of 16 events, one mismatch sample a run
* ----------------------------------------------------------------------------
* mismatch.sp              mean step of 16 events, one sample a run
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

VGATE gsrc 0 {vdd}
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0
* Photon trains are repeating PWL sources: ngspice's PULSE source misses
* pulses that are narrow against their period (a breakpoint lost to rounding).
* A window (0/1) cuts the train to 16 events.
.param p = 10p
.param w = 50p
VTR   train 0 PWL(0 0 {100n-p} 0 {100n+p} 1 {100n+w} 1 {100n+w+2*p} 0 200n 0 r=0 td=1.4u)
VWIN  win   0 PWL(0 0 1.45u 0 1.46u 1 4.65u 1 4.66u 0)
BPH   ph    0 V = v(train)*v(win)

.control
save v(xdut.store)
tran 100p 4.8u 0 10n
let s0 = -999
let s16 = -999
meas tran s0 FIND v(xdut.store) AT=1.4u
meas tran s16 FIND v(xdut.store) AT=4.8u
if s0 = -999
  echo "ERROR: mismatch bench: STORE not read before the events"
  quit 1
end
if s16 = -999
  echo "ERROR: mismatch bench: STORE not read after the events"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
let events = vector(2)
let events[1] = 16
let sv = vector(2)
let sv[0] = s0
let sv[1] = s16
setscale events
set wr_singlescale
set appendwrite
echo "# events store_v" > mismatch_samples.txt
wrdata mismatch_samples.txt sv
.endc
.end
