OLACOUNT wait bench: STORE held for the read of 63 other rows, 0 and 48 counts
* ----------------------------------------------------------------------------
* wait.sp                  holds of 88.2 us at 0 and at 48 counts
* ----------------------------------------------------------------------------
* A row of a 64-row column read last waits 63 reads of 1.4 us (the
* sequencer's default row) with SEL low and the gate closed. Each hold starts
* at least 1 us after the last edge.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

.param e    = 50p
.param hold = 88.2u
VGATE gsrc 0 PWL(0 0 {hold+1.6u-e} 0 {hold+1.6u+e} {vdd} {hold+6.5u-e} {vdd} {hold+6.5u+e} 0)
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0
* one burst of 48 events, 100 ns apart, after the first hold
.param p = 10p
.param w = 50p
VTR   train 0 PWL(0 0 {50n-p} 0 {50n+p} 1 {50n+w} 1 {50n+w+2*p} 0 100n 0 r=0 td={hold+1.65u})
VWIN  win   0 PWL(0 0 {hold+1.68u} 0 {hold+1.69u} 1 {hold+6.45u} 1 {hold+6.46u} 0)
BPH   ph    0 V = v(train)*v(win)

.control
save v(xdut.store)
tran 100p 184.1u 0 50n
let tl = vector(4)
let tl[0] = 1.5u
let tl[1] = 89.7u
let tl[2] = 95.8u
let tl[3] = 184.0u
let sv = vector(4)
let bad = 0
let k = 0
while k < 4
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
  echo "ERROR: $&bad STORE reads of the wait bench failed"
  quit 1
end
let step = (sv[1] - sv[2])/48
if step le 1m
  echo "ERROR: wait bench: no packets in the burst"
  quit 1
end
let stepmv = step*1000
echo "step_mv_here = $&stepmv"
let k = 0
while k < 2
  let loss = abs(sv[2*k] - sv[2*k+1])/step
  echo "wait_loss_counts = $&loss"
  let k = k + 1
end
.endc
.end
