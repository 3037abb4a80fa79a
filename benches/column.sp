OLACOUNT column bench: four frames read by CDS at 0, 1, 24 and 48 counts
* ----------------------------------------------------------------------------
* column.sp                CDS read of 0, 1, 24 and 48 counts
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include cells/olacount_readout.spice
.include cells/olacount_column.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/column_frame.spice

* ---- frame of 16.6 us, a whole number of photon periods ----------------------
* SEL stays high 2 us past OUT's sample (14.15 us) so that its final level is
* known.
.param e = 50p
.param frame = 16.6u
VGATE gsrc 0 PWL(0 0 {1.5u-e} 0 {1.5u+e} {vdd} {11.3u-e} {vdd} {11.3u+e} 0 {frame} 0 r=0)
VRST  rsrc 0 PWL(0 {vdd} {0.5u-e} {vdd} {0.5u+e} 0
+ {13.45u-e} 0 {13.45u+e} {vdd} {13.65u-e} {vdd} {13.65u+e} 0 {frame} 0 r=0)
VSEL  ssrc 0 PWL(0 0 {12.8u-e} 0 {12.8u+e} {vdd} {16.2u-e} {vdd} {16.2u+e} 0 {frame} 0 r=0)
VSELP psrc 0 PWL(0 0 {11.4u-e} 0 {11.4u+e} {vdd} {12.7u-e} {vdd} {12.7u+e} 0 {frame} 0 r=0)
VCL   csrc 0 PWL(0 {vdd} {13.4u-e} {vdd} {13.4u+e} 0 {16.3u-e} 0 {16.3u+e} {vdd} {frame} {vdd} r=0)

* photons every 200 ns from 1.6 us, cut by a window to 0, 1, 24 and 48 a frame
.param p = 10p
.param w = 50p
VTR   train 0 PWL(0 0 {100n-p} 0 {100n+p} 1 {100n+w} 1 {100n+w+2*p} 0 200n 0 r=0 td=1.5u)
VWIN  win   0 PWL(0 0
+ {frame+1.55u} 0 {frame+1.56u} 1 {frame+1.65u} 1 {frame+1.66u} 0
+ {2*frame+1.55u} 0 {2*frame+1.56u} 1 {2*frame+6.35u} 1 {2*frame+6.36u} 0
+ {3*frame+1.55u} 0 {3*frame+1.56u} 1 {3*frame+11.15u} 1 {3*frame+11.16u} 0)
BPH   ph    0 V = v(train)*v(win)

.control
save v(xdut.store) v(col) v(out) v(sel) v(clamp) v(rst)
tran 100p 66.4u 0 20n

* ---- reads, frame by frame -------------------------------------------------
let nf = 4
let counts = vector(4)
let counts[1] = 1
let counts[2] = 24
let counts[3] = 48
let tread = vector(7)
let tread[0] = 1.55u
let tread[1] = 11.35u
let tread[2] = 13.35u
let tread[3] = 14.15u
let tread[4] = 13.35u
let tread[5] = 14.15u
let tread[6] = 16.15u
let sb = vector(4)
let sa = vector(4)
let cs = vector(4)
let cr = vector(4)
let oc = vector(4)
let ov = vector(4)
let of = vector(4)
let bad = 0
let f = 0
while f < nf
  let t0 = f*16.6u
  let r = vector(7)
  let j = 0
  while j < 7
    let tm = t0 + tread[j]
    let m = -999
    if j < 2
      meas tran m FIND v(xdut.store) AT=$&tm
    end
    if (j = 2) or (j = 3)
      meas tran m FIND v(col) AT=$&tm
    end
    if j > 3
      meas tran m FIND v(out) AT=$&tm
    end
    if m = -999
      let bad = bad + 1
    end
    let r[j] = m
    let j = j + 1
  end
  let sb[f] = r[0]
  let sa[f] = r[1]
  let cs[f] = r[2]
  let cr[f] = r[3]
  let oc[f] = r[4]
  let ov[f] = r[5]
  let of[f] = r[6]
  let f = f + 1
end
if bad > 0
  echo "ERROR: $&bad reads of the column bench failed"
  quit 1
end

* ---- waveforms of the read, for the datasheet's plot (tools/plot_column.py) --
set wr_singlescale
wrdata column_read.txt v(sel) v(clamp) v(rst) v(col) v(out)

* ---- samples for the post script (tools/measure.py) ------------------------
setscale counts
set wr_singlescale
set appendwrite
echo "# count store_before_v store_after_v col_signal_v col_reset_v out_clamp_v out_v out_final_v" > column_samples.txt
wrdata column_samples.txt sb sa cs cr oc ov of
.endc
.end
