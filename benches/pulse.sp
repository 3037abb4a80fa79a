OLACOUNT pulse bench: T_W at two reference currents and P/P_N skew, whole pixel
* ----------------------------------------------------------------------------
* pulse.sp                 packet width and crossing skew in the pixel
* ----------------------------------------------------------------------------
* STORE starts at VDD by .ic, so the run needs no reset; P and P_N carry the
* core's real switches and the drawn wires between shaper and core.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

VGATE gsrc 0 PULSE(0 {vdd} 5n 100p 100p 150n 1)
VRST  rsrc 0 0
VSEL  ssrc 0 0
VPH   ph   0 PULSE(0 1 20n 20p 20p 50p 1)
.ic v(xdut.store) = {vdd}

* a copy of one starving unit, gate on VB, drain held at 1 V: its current
* shows how far I_STARVE follows IREF
VIST  ist 0 1.0
XMSR  ist iref 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1 ad=0.144 as=0.144 pd=1.16 ps=1.16

.control
save i(vist) v(vdd) v(xdut.p) v(xdut.p_n)

* ---- IREF 0.5 uA -----------------------------------------------------------
tran 1p 60n 0 5p
let half = v(vdd)[0]/2
let tw   = -1
let t_pr = -1
let t_pf = -1
let t_nf = -1
let t_nr = -1
meas tran tw TRIG v(xdut.p) VAL=$&half RISE=1 TARG v(xdut.p) VAL=$&half FALL=1
meas tran t_pr WHEN v(xdut.p)=$&half RISE=1
meas tran t_pf WHEN v(xdut.p)=$&half FALL=1
meas tran t_nf WHEN v(xdut.p_n)=$&half FALL=1
meas tran t_nr WHEN v(xdut.p_n)=$&half RISE=1
if (tw le 0) or (t_pr lt 0) or (t_pf lt 0) or (t_nf lt 0) or (t_nr lt 0)
  echo "ERROR: pulse bench: P or P_N edge missing at IREF 0.5 uA"
  quit 1
end
let ist1 = 1
meas tran ist1 AVG i(vist) FROM=1n TO=4n
if ist1 ge 0
  echo "ERROR: pulse bench: starving-unit copy carries no current at IREF 0.5 uA"
  quit 1
end
let tw_ns   = tw*1e9
let skew_ps = 1e12*max(abs(t_pr - t_nf), abs(t_pf - t_nr))
* keep run 1's figures across the second run (a new plot hides these vectors)
set r_tw   = "$&tw_ns"
set r_skew = "$&skew_ps"
set r_ist  = "$&ist1"

* ---- IREF 1.0 uA -----------------------------------------------------------
alterparam iref_scale = 2
reset
tran 1p 60n 0 5p
let half = v(vdd)[0]/2
let tw2 = -1
meas tran tw2 TRIG v(xdut.p) VAL=$&half RISE=1 TARG v(xdut.p) VAL=$&half FALL=1
if tw2 le 0
  echo "ERROR: pulse bench: P pulse missing at IREF 1.0 uA"
  quit 1
end
let ist2 = 1
meas tran ist2 AVG i(vist) FROM=1n TO=4n
if ist2 ge 0
  echo "ERROR: pulse bench: starving-unit copy carries no current at IREF 1.0 uA"
  quit 1
end

* I_STARVE rises by k = ist2/ist1 when IREF doubles; with T_W = fixed delay
* + ramp, the ramp's share of T_W at 0.5 uA is (1 - 1/tw_ratio)/(1 - 1/k)
let tw2_ns         = tw2*1e9
let tw_ratio       = $r_tw/tw2_ns
let ist_ratio      = ist2/$r_ist
let ramp_share_pct = 100*(1 - 1/tw_ratio)/(1 - 1/ist_ratio)
echo "tw_ns = $r_tw"
echo "tw2_ns = $&tw2_ns"
echo "tw_ratio = $&tw_ratio"
echo "istarve_ratio = $&ist_ratio"
echo "ramp_share_pct = $&ramp_share_pct"
echo "skew_ps = $r_skew"
.endc
.end
