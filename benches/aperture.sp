OLACOUNT aperture bench: one event per gate window, windows 200 ns apart
* ----------------------------------------------------------------------------
* aperture.sp              one event per 2 ns gate window
* ----------------------------------------------------------------------------
* Windows 200 ns apart keep each event out of the last one's dead time; each
* test window sits between two reference windows at the same STORE level.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

.param e = 50p
VGATE gsrc 0 PWL(0 0
+ {1.0u-e} 0 {1.0u+e} {vdd} {1.05u-e} {vdd} {1.05u+e} 0
+ {1.2u-e} 0 {1.2u+e} {vdd} {1.202u-e} {vdd} {1.202u+e} 0
+ {1.4u-e} 0 {1.4u+e} {vdd} {1.45u-e} {vdd} {1.45u+e} 0
+ {1.6u-e} 0 {1.6u+e} {vdd} {1.602u-e} {vdd} {1.602u+e} 0
+ {1.8u-e} 0 {1.8u+e} {vdd} {1.85u-e} {vdd} {1.85u+e} 0
+ {2.0u-e} 0 {2.0u+e} {vdd} {2.002u-e} {vdd} {2.002u+e} 0
+ {2.2u-e} 0 {2.2u+e} {vdd} {2.25u-e} {vdd} {2.25u+e} 0)
* RST falls 1 us before the first event: the frame's reset wait
VRST  rsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VSEL  ssrc 0 0
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0
+ {1.02u-p} 0 {1.02u+p} 1 {1.02u+w} 1 {1.02u+w+2*p} 0
+ {1.201u-p} 0 {1.201u+p} 1 {1.201u+w} 1 {1.201u+w+2*p} 0
+ {1.42u-p} 0 {1.42u+p} 1 {1.42u+w} 1 {1.42u+w+2*p} 0
+ {1.599u-p} 0 {1.599u+p} 1 {1.599u+w} 1 {1.599u+w+2*p} 0
+ {1.82u-p} 0 {1.82u+p} 1 {1.82u+w} 1 {1.82u+w+2*p} 0
+ {2.003u-p} 0 {2.003u+p} 1 {2.003u+w} 1 {2.003u+w+2*p} 0
+ {2.22u-p} 0 {2.22u+p} 1 {2.22u+w} 1 {2.22u+w+2*p} 0)

.control
save v(xdut.store)
tran 10p 2.36u 0 5n
let sv = vector(8)
let bad = 0
let k = 0
while k < 8
  let ts = 0.95u + k*0.2u
  let ms = -999
  meas tran ms FIND v(xdut.store) AT=$&ts
  if ms = -999
    let bad = bad + 1
  end
  let sv[k] = ms
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad STORE reads of the aperture bench failed"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
let read = vector(8)
setscale read
set wr_singlescale
set appendwrite
echo "# read store_v" > aperture_samples.txt
wrdata aperture_samples.txt sv
.endc
.end
