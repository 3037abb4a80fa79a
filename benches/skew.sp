OLACOUNT skew bench: step and node X against P/P_N crossing skew
* ----------------------------------------------------------------------------
* skew.sp                  step and node X against P/P_N skew
* ----------------------------------------------------------------------------
.include cells/olacount_core.spice
.include cells/olacount_readout.spice
.include benches/lib/sources.spice

VDD   vdd 0 {vdd}
XDUT  store p p_n vb rst vdd 0 olacount_core
XRO   store sel col vdd 0 olacount_readout
XIREF vdd vb olacount_iref
XLOAD col vdd 0 olacount_colload
VSEL  ssrc 0 0
RS    ssrc sel 1k

* ---- cases -----------------------------------------------------------------
* Three cases, each from its own reset so that all start at the reset level:
* P_N aligned with P, 20 ps early and 20 ps late, at both edges. Each case
* takes four packets 200 ns apart, the first 1 us after RST falls.
.param case = 2.5u
.param c1 = 0
.param c2 = {case}
.param c3 = {2*case}
.param s1 = 0
.param s2 = -20p
.param s3 = 20p
.param e = 50p
VRST  rsrc 0 PWL(0 {vdd}
+ {c1+0.5u-e} {vdd} {c1+0.5u+e} 0 {c2-e} 0 {c2+e} {vdd}
+ {c2+0.5u-e} {vdd} {c2+0.5u+e} 0 {c3-e} 0 {c3+e} {vdd}
+ {c3+0.5u-e} {vdd} {c3+0.5u+e} 0)
RR    rsrc rst 1k

* ---- packets ---------------------------------------------------------------
* 0.8 ns between the 50% points of P, 50 ps edges; P_N is the complement of
* P shifted by the case's skew.
.param tw = 0.8n
.param h = 25p
.param k1 = 1.5u
.param k2 = 1.7u
.param k3 = 1.9u
.param k4 = 2.1u
VP    p   0 PWL(0 0
+ {c1+k1-h} 0 {c1+k1+h} {vdd} {c1+k1+tw-h} {vdd} {c1+k1+tw+h} 0
+ {c1+k2-h} 0 {c1+k2+h} {vdd} {c1+k2+tw-h} {vdd} {c1+k2+tw+h} 0
+ {c1+k3-h} 0 {c1+k3+h} {vdd} {c1+k3+tw-h} {vdd} {c1+k3+tw+h} 0
+ {c1+k4-h} 0 {c1+k4+h} {vdd} {c1+k4+tw-h} {vdd} {c1+k4+tw+h} 0
+ {c2+k1-h} 0 {c2+k1+h} {vdd} {c2+k1+tw-h} {vdd} {c2+k1+tw+h} 0
+ {c2+k2-h} 0 {c2+k2+h} {vdd} {c2+k2+tw-h} {vdd} {c2+k2+tw+h} 0
+ {c2+k3-h} 0 {c2+k3+h} {vdd} {c2+k3+tw-h} {vdd} {c2+k3+tw+h} 0
+ {c2+k4-h} 0 {c2+k4+h} {vdd} {c2+k4+tw-h} {vdd} {c2+k4+tw+h} 0
+ {c3+k1-h} 0 {c3+k1+h} {vdd} {c3+k1+tw-h} {vdd} {c3+k1+tw+h} 0
+ {c3+k2-h} 0 {c3+k2+h} {vdd} {c3+k2+tw-h} {vdd} {c3+k2+tw+h} 0
+ {c3+k3-h} 0 {c3+k3+h} {vdd} {c3+k3+tw-h} {vdd} {c3+k3+tw+h} 0
+ {c3+k4-h} 0 {c3+k4+h} {vdd} {c3+k4+tw-h} {vdd} {c3+k4+tw+h} 0)
VPN   p_n 0 PWL(0 {vdd}
+ {c1+s1+k1-h} {vdd} {c1+s1+k1+h} 0 {c1+s1+k1+tw-h} 0 {c1+s1+k1+tw+h} {vdd}
+ {c1+s1+k2-h} {vdd} {c1+s1+k2+h} 0 {c1+s1+k2+tw-h} 0 {c1+s1+k2+tw+h} {vdd}
+ {c1+s1+k3-h} {vdd} {c1+s1+k3+h} 0 {c1+s1+k3+tw-h} 0 {c1+s1+k3+tw+h} {vdd}
+ {c1+s1+k4-h} {vdd} {c1+s1+k4+h} 0 {c1+s1+k4+tw-h} 0 {c1+s1+k4+tw+h} {vdd}
+ {c2+s2+k1-h} {vdd} {c2+s2+k1+h} 0 {c2+s2+k1+tw-h} 0 {c2+s2+k1+tw+h} {vdd}
+ {c2+s2+k2-h} {vdd} {c2+s2+k2+h} 0 {c2+s2+k2+tw-h} 0 {c2+s2+k2+tw+h} {vdd}
+ {c2+s2+k3-h} {vdd} {c2+s2+k3+h} 0 {c2+s2+k3+tw-h} 0 {c2+s2+k3+tw+h} {vdd}
+ {c2+s2+k4-h} {vdd} {c2+s2+k4+h} 0 {c2+s2+k4+tw-h} 0 {c2+s2+k4+tw+h} {vdd}
+ {c3+s3+k1-h} {vdd} {c3+s3+k1+h} 0 {c3+s3+k1+tw-h} 0 {c3+s3+k1+tw+h} {vdd}
+ {c3+s3+k2-h} {vdd} {c3+s3+k2+h} 0 {c3+s3+k2+tw-h} 0 {c3+s3+k2+tw+h} {vdd}
+ {c3+s3+k3-h} {vdd} {c3+s3+k3+h} 0 {c3+s3+k3+tw-h} 0 {c3+s3+k3+tw+h} {vdd}
+ {c3+s3+k4-h} {vdd} {c3+s3+k4+h} 0 {c3+s3+k4+tw-h} 0 {c3+s3+k4+tw+h} {vdd})

.control
save v(store) v(xdut.x) v(p) v(p_n) v(vdd)
tran 1p 7.5u 0 5n

* ---- packets ---------------------------------------------------------------
* Crossings are taken at VDD/2 on both drives. STORE is read 5 ns before P
* rises and 15 ns after it falls; X's settled level is read at the same times.
let bad = 0
let vsup = -999
meas tran vsup FIND v(vdd) AT=0.1u
if vsup = -999
  echo "ERROR: supply not read"
  quit 1
end
let half = vsup/2
let npk = 12
let step = vector(12)
let sk = vector(24)
let dip = vector(12)
let sb = vector(12)
let k = 0
while k < npk
  let kk = k + 1
  let tr = -999
  let tf = -999
  let tnf = -999
  let tnr = -999
  meas tran tr WHEN v(p)=$&half RISE=$&kk
  meas tran tf WHEN v(p)=$&half FALL=$&kk
  meas tran tnf WHEN v(p_n)=$&half FALL=$&kk
  meas tran tnr WHEN v(p_n)=$&half RISE=$&kk
  if tr = -999
    echo "ERROR: P edges of packet $&kk not found"
    quit 1
  end
  if tf = -999
    echo "ERROR: P edges of packet $&kk not found"
    quit 1
  end
  if tnf = -999
    echo "ERROR: P_N edges of packet $&kk not found"
    quit 1
  end
  if tnr = -999
    echo "ERROR: P_N edges of packet $&kk not found"
    quit 1
  end
  let tb = tr - 5n
  let ta = tf + 15n
  let r1 = tr - 0.2n
  let r2 = tr + 0.4n
  let f1 = tf - 0.2n
  let f2 = tf + 0.4n
  let mb = -999
  let ma = -999
  let xb = -999
  let xa = -999
  let xr = -999
  let xf = -999
  meas tran mb FIND v(store) AT=$&tb
  meas tran ma FIND v(store) AT=$&ta
  meas tran xb FIND v(xdut.x) AT=$&tb
  meas tran xa FIND v(xdut.x) AT=$&ta
  meas tran xr MIN v(xdut.x) FROM=$&r1 TO=$&r2
  meas tran xf MIN v(xdut.x) FROM=$&f1 TO=$&f2
  if mb = -999
    let bad = bad + 1
  end
  if ma = -999
    let bad = bad + 1
  end
  if xb = -999
    let bad = bad + 1
  end
  if xa = -999
    let bad = bad + 1
  end
  if xr = -999
    let bad = bad + 1
  end
  if xf = -999
    let bad = bad + 1
  end
  let step[k] = mb - ma
  let sb[k] = mb
  let sk[2*k] = tnf - tr
  let sk[2*k + 1] = tnr - tf
  let dip[k] = xb - xr
  if (xa - xf) > dip[k]
    let dip[k] = xa - xf
  end
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the skew bench failed"
  quit 1
end

* ---- checks ----------------------------------------------------------------
* the drives carry the intended skew at both edges, and every case starts
* from the same reset level
let want = vector(3)
let want[0] = 0
let want[1] = -20p
let want[2] = 20p
let c = 0
while c < 3
  let j = 0
  while j < 8
    let skj = sk[8*c + j]
    if abs(skj - want[c]) > 2p
      echo "ERROR: P_N crossing of case $&c lies off its intended skew"
      quit 1
    end
    let j = j + 1
  end
  let c = c + 1
end
let lv = vector(3)
let lv[0] = sb[0]
let lv[1] = sb[4]
let lv[2] = sb[8]
if (vecmax(lv) - vecmin(lv)) > 1m
  echo "ERROR: the three cases do not start from the same STORE level"
  quit 1
end
if vecmin(step) < 1m
  echo "ERROR: a packet took no charge"
  quit 1
end

* ---- figures ---------------------------------------------------------------
let mstep = vector(3)
let mdip = vector(3)
let c = 0
while c < 3
  let ssum = 0
  let dmax = 0
  let j = 0
  while j < 4
    let ssum = ssum + step[4*c + j]
    if dip[4*c + j] > dmax
      let dmax = dip[4*c + j]
    end
    let j = j + 1
  end
  let mstep[c] = ssum/4
  let mdip[c] = dmax
  let c = c + 1
end
let early = 100*(mstep[1]/mstep[0] - 1)
let late = 100*(mstep[2]/mstep[0] - 1)
let change = abs(early)
if abs(late) > change
  let change = abs(late)
end
let alignedmv = 1000*mstep[0]
let dipmv = 1000*mdip[0]
let dipearly = 1000*mdip[1]
let diplate = 1000*mdip[2]
echo "# step change (%): P_N 20 ps early $&early, 20 ps late $&late"
echo "# X dip (mV): P_N 20 ps early $&dipearly, 20 ps late $&diplate"
echo "step_aligned_mv = $&alignedmv"
echo "skew_change_pct = $&change"
echo "x_dip_mv = $&dipmv"
.endc
.end
