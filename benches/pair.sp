OLACOUNT pair bench: a reference event, then two events 60 ns apart
* ----------------------------------------------------------------------------
* pair.sp                  reference event, then two events 60 ns apart
* ----------------------------------------------------------------------------
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

VGATE gsrc 0 {vdd}
* RST falls 1 us before the first event: the frame's reset wait
VRST  rsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VSEL  ssrc 0 0
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0
+ {1.0u-p} 0 {1.0u+p} 1 {1.0u+w} 1 {1.0u+w+2*p} 0
+ {1.2u-p} 0 {1.2u+p} 1 {1.2u+w} 1 {1.2u+w+2*p} 0
+ {1.26u-p} 0 {1.26u+p} 1 {1.26u+w} 1 {1.26u+w+2*p} 0)
.param irefx = 0
IX    vdd iref {irefx}

.control
* gm/ID of the replica: VB at IREF 0.5 uA and at 0.55 uA (IX adds 0.05 uA)
* (shell variables carry the values from one plot to the next)
op
let vba = v(iref)
set vbas = "$&vba"
alterparam irefx = 0.05u
reset
op
let gmidop = ln(1.1)/(v(iref) - $vbas)
set gmids = "$&gmidop"
alterparam irefx = 0
reset
save v(xdut.store) v(iref) v(xdut.xsh.vbs)
tran 10p 1.4u 0 5n
let bad = 0
let s0 = -999
let s1 = -999
let s2 = -999
let s3 = -999
let vb0 = -999
let vbmax = -999
let vbmin = -999
let vb60 = -999
let vs0 = -999
let vsdev = -999
let vs60 = -999
meas tran s0 FIND v(xdut.store) AT=0.95u
meas tran s1 FIND v(xdut.store) AT=1.15u
meas tran s2 FIND v(xdut.store) AT=1.255u
meas tran s3 FIND v(xdut.store) AT=1.4u
meas tran vb0 FIND v(iref) AT=1.199u
meas tran vbmax MAX v(iref) FROM=1.2u TO=1.203u
meas tran vbmin MIN v(iref) FROM=1.2u TO=1.203u
meas tran vb60 FIND v(iref) AT=1.2599u
meas tran vs0 FIND v(xdut.xsh.vbs) AT=1.199u
meas tran vsdev MAX v(xdut.xsh.vbs) FROM=1.2u TO=1.203u
meas tran vs60 FIND v(xdut.xsh.vbs) AT=1.2599u
let vsmin = -999
meas tran vsmin MIN v(xdut.xsh.vbs) FROM=1.2u TO=1.203u
if s0 = -999
  let bad = bad + 1
end
if s1 = -999
  let bad = bad + 1
end
if s2 = -999
  let bad = bad + 1
end
if s3 = -999
  let bad = bad + 1
end
if vb0 = -999
  let bad = bad + 1
end
if vbmax = -999
  let bad = bad + 1
end
if vbmin = -999
  let bad = bad + 1
end
if vb60 = -999
  let bad = bad + 1
end
if vs0 = -999
  let bad = bad + 1
end
if vsdev = -999
  let bad = bad + 1
end
if vsmin = -999
  let bad = bad + 1
end
if vs60 = -999
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures of the pair bench failed"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ------------------------
let read = vector(4)
let sv = vector(4)
let sv[0] = s0
let sv[1] = s1
let sv[2] = s2
let sv[3] = s3
setscale read
set wr_singlescale
set appendwrite
echo "# read store_v" > pair_samples.txt
wrdata pair_samples.txt sv

* ---- VB and VBS deviations -------------------------------------------------
let gmid = $gmids
let dvbp = 1000*abs(vbmax - vb0)
let dvbn = 1000*abs(vbmin - vb0)
if dvbn > dvbp
  let dvbp = dvbn
end
let dvb60 = 1000*abs(vb60 - vb0)
let dip = 100*gmid*dvbp/1000
let di60 = 100*gmid*dvb60/1000
echo "gm_id_per_v = $&gmid"
echo "vb_dev_packet_mv = $&dvbp"
echo "vb_dev_60ns_mv = $&dvb60"
echo "idis_dev_packet_pct = $&dip"
echo "idis_dev_60ns_pct = $&di60"
let dvs = 1000*max(abs(vsdev - vs0), abs(vsmin - vs0))
let dvs60 = 1000*abs(vs60 - vs0)
echo "vbs_dev_packet_mv = $&dvs"
echo "vbs_dev_60ns_mv = $&dvs60"
.endc
.end
