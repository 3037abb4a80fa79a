OLACOUNT CDS bench: 16 events read through the column, one mismatch sample a run
* ----------------------------------------------------------------------------
* cds.sp                   16 counts read at COL and by CDS at OUT
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include cells/olacount_readout.spice
.include cells/olacount_column.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/column_frame.spice

* ---- one frame of column.sp, 16 events ---------------------------------------
.param e = 50p
VGATE gsrc 0 PWL(0 0 {1.5u-e} 0 {1.5u+e} {vdd} {4.9u-e} {vdd} {4.9u+e} 0)
VRST  rsrc 0 PWL(0 {vdd} {0.5u-e} {vdd} {0.5u+e} 0
+ {7.05u-e} 0 {7.05u+e} {vdd} {7.25u-e} {vdd} {7.25u+e} 0)
VSEL  ssrc 0 PWL(0 0 {6.4u-e} 0 {6.4u+e} {vdd})
VSELP psrc 0 PWL(0 0 {5.0u-e} 0 {5.0u+e} {vdd} {6.3u-e} {vdd} {6.3u+e} 0)
VCL   csrc 0 PWL(0 {vdd} {7.0u-e} {vdd} {7.0u+e} 0)

.param p = 10p
.param w = 50p
VTR   train 0 PWL(0 0 {100n-p} 0 {100n+p} 1 {100n+w} 1 {100n+w+2*p} 0 200n 0 r=0 td=1.5u)
VWIN  win   0 PWL(0 0 1.55u 0 1.56u 1 4.75u 1 4.76u 0)
BPH   ph    0 V = v(train)*v(win)

.control
save v(xdut.store) v(col) v(out) v(vref) v(vdd)
tran 100p 7.8u 0 20n
let tl = vector(7)
let tl[0] = 1.55u
let tl[1] = 4.95u
let tl[2] = 6.95u
let tl[3] = 7.75u
let tl[4] = 7.75u
let tl[5] = 7.75u
let tl[6] = 7.75u
let rd = vector(7)
let bad = 0
let k = 0
while k < 7
  let tm = tl[k]
  let m = -999
  if k < 2
    meas tran m FIND v(xdut.store) AT=$&tm
  end
  if (k = 2) or (k = 3)
    meas tran m FIND v(col) AT=$&tm
  end
  if k = 4
    meas tran m FIND v(out) AT=$&tm
  end
  if k = 5
    meas tran m FIND v(vref) AT=$&tm
  end
  if k = 6
    meas tran m FIND v(vdd) AT=$&tm
  end
  if m = -999
    let bad = bad + 1
  end
  let rd[k] = m
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad reads of the CDS bench failed"
  quit 1
end

* ---- one row for the post script (tools/measure.py) ------------------------
let sb = rd[0]
let sa = rd[1]
let cs = rd[2]
let cr = rd[3]
let ov = rd[4]
let vr = rd[5]
let vs = rd[6]
let events = vector(1)
let events[0] = 16
setscale events
set wr_singlescale
set appendwrite
echo "# events store_before_v store_after_v col_signal_v col_reset_v out_v vref_v vdd_v" > cds_samples.txt
wrdata cds_samples.txt sb sa cs cr ov vr vs
.endc
.end
