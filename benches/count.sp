OLACOUNT count bench: reset, 48 events 1.2 us apart, 49 samples
* ----------------------------------------------------------------------------
* count.sp                 48 events, 49 samples, in frame order
* ----------------------------------------------------------------------------
* STORE is read with SEL low, 0.55 us after the last SEL pulse, once the
* column sink has emptied COL and the follower's gate charge is back on STORE.
* COL is read 0.58 us into a 0.6 us SEL pulse, the sequencer's least signal
* phase: COL rises from ground at every pulse, and the clamped column needs
* that long to settle (0.38 us left it 1.4 mV off at ff_hot). The two make
* the period 1.2 us.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

VGATE gsrc 0 {vdd}
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
* Photon trains are repeating PWL sources: ngspice's PULSE source misses
* pulses that are narrow against their period (a breakpoint lost to rounding).
VSEL  ssrc 0 PWL(0 0 {0.1u-50p} 0 {0.1u+50p} {vdd} {0.7u-50p} {vdd} {0.7u+50p} 0 1.2u 0 r=0 td=0.9u)
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0 {0.5u-p} 0 {0.5u+p} 1 {0.5u+w} 1 {0.5u+w+2*p} 0 1.2u 0 r=0 td=1.2u)

.control
save v(xdut.store) v(col) v(xdut.xcore.x) v(xdut.p) v(vdd) v(anode)
tran 100p 59.25u 0 20n
let nsamp = 49
let st = vector(49)
let cl = vector(49)
let bad = 0
let k = 0
while k < nsamp
  let ts = 0.95u + k*1.2u
  let tc = 1.58u + k*1.2u
  let ms = -999
  let mc = -999
  meas tran ms FIND v(xdut.store) AT=$&ts
  meas tran mc FIND v(col) AT=$&tc
  if ms = -999
    let bad = bad + 1
  end
  if mc = -999
    let bad = bad + 1
  end
  let st[k] = ms
  let cl[k] = mc
  let k = k + 1
end
* STORE with SEL high (1.55 us) against STORE with SEL low (sample 0)
let mj = -999
let vsup = -999
meas tran mj FIND v(xdut.store) AT=1.55u
meas tran vsup FIND v(vdd) AT=1u
if mj = -999
  let bad = bad + 1
end
if vsup = -999
  let bad = bad + 1
end
* node X (design review DR2): its mean over the settled part of the packet,
* from 0.15 ns after P rises to 0.1 ns before P falls (the P / P_N crossings
* kick X by a few hundred mV at both edges), in the first and the last event;
* their difference is the swing that C_X takes off the packet over the range
let vhalf = vsup/2
let pr1 = -999
let pf1 = -999
let pr48 = -999
let pf48 = -999
meas tran pr1 WHEN v(xdut.p)=$&vhalf RISE=1
meas tran pf1 WHEN v(xdut.p)=$&vhalf FALL=1
meas tran pr48 WHEN v(xdut.p)=$&vhalf RISE=48
meas tran pf48 WHEN v(xdut.p)=$&vhalf FALL=48
if pr1 = -999
  let bad = bad + 1
end
if pf1 = -999
  let bad = bad + 1
end
if pr48 = -999
  let bad = bad + 1
end
if pf48 = -999
  let bad = bad + 1
end
let xa1 = -999
let xa48 = -999
let xf1 = pr1 + 0.15n
let xt1 = pf1 - 0.1n
let xf48 = pr48 + 0.15n
let xt48 = pf48 - 0.1n
meas tran xa1 AVG v(xdut.xcore.x) FROM=$&xf1 TO=$&xt1
meas tran xa48 AVG v(xdut.xcore.x) FROM=$&xf48 TO=$&xt48
let apk = -999
meas tran apk MAX v(anode) FROM=1.6u TO=1.8u
if apk = -999
  let bad = bad + 1
end
let xlo = -999
let xdf = pr1 - 0.2n
let xdt = pf1 + 0.5n
meas tran xlo MIN v(xdut.xcore.x) FROM=$&xdf TO=$&xdt
if xlo = -999
  let bad = bad + 1
end
if xa1 = -999
  let bad = bad + 1
end
if xa48 = -999
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the count bench failed"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
* Written by wrdata, not echo: echo rounds STORE to six digits (10 uV), a
* tenth of a percent of a step.
let count = vector(49)
setscale count
set wr_singlescale
set appendwrite
echo "# count store_v col_v" > count_samples.txt
wrdata count_samples.txt st cl

* ---- reset level, SEL jump, node X -----------------------------------------
let rstlev = st[0]
let ped = (st[0] - vsup)*1000
let seljump = (mj - st[0])*1000
let xsw = abs(xa1 - xa48)*1000
echo "reset_level_v = $&rstlev"
echo "pedestal_mv = $&ped"
echo "sel_jump_mv = $&seljump"
echo "x_packet_first_v = $&xa1"
echo "x_swing_mv = $&xsw"
let xdip = 1000*abs(xa1 - xlo)
echo "x_dip_mv = $&xdip"
echo "anode_peak_v = $&apk"

* ---- step against IREF -----------------------------------------------------
* The first four counts again with IREF 10% higher; the exponent of the step
* against IREF is ln(step ratio) / ln(1.1) (about 0.55 by design review DR18).
* keep run 1's mean step across the second run (a new plot hides its vectors)
let s1 = (st[0] - st[4])/4
set r_s1 = "$&s1"
alterparam iref_scale = 1.1
reset
tran 100p 5.9u 0 20n
let st2 = vector(5)
let k = 0
while k < 5
  let ts = 0.95u + k*1.2u
  let ms = -999
  meas tran ms FIND v(xdut.store) AT=$&ts
  if ms = -999
    echo "ERROR: count bench: STORE not read in the IREF run"
    quit 1
  end
  let st2[k] = ms
  let k = k + 1
end
let s2 = (st2[0] - st2[4])/4
if ($r_s1 le 0) or (s2 le 0)
  echo "ERROR: count bench: no step in the IREF run"
  quit 1
end
let iref_exponent = ln(s2/$r_s1)/ln(1.1)
echo "step_iref_exponent = $&iref_exponent"
.endc
.end
