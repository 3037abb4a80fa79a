OLACOUNT shaper bench: pulse width at two reference currents, P/P_N skew, dead time
* ----------------------------------------------------------------------------
* shaper.sp                pulse width, skew and dead time of one event
* ----------------------------------------------------------------------------
.include benches/lib/spad.spice
.include cells/olacount_quench.spice
.include cells/olacount_shaper.spice
.param iref=0.5u
VDD vdd 0 {vdd}
VK cath 0 {12 + vex}
* photon at 20 ns; GATE opens at 5 ns (100 ps edges through 1 kohm)
VPH ph 0 PULSE(0 1 20n 20p 20p 50p 1)
VG gsrc 0 PULSE(0 {vdd} 5n 100p 100p 150n 1)
RG gsrc gate 1k
XS cath anode ph olacount_spad
* the quench's VSS through a 0 V source measures its recharge current
XQ anode qs vdd olacount_quench
VQS qs 0 0
XSH anode gate 0 vb p p_n vdd 0 olacount_shaper
* VB as the core makes it: ideal IREF with 100 Mohm and 50 fF across it into
* the diode-connected replica unit; the two MDIS units and about 100 fF of CB
* load VB as in the core
IR vdd vb {iref}
RR vdd vb 100meg
CR vdd vb 50f
XMREP vb vb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 vdd vb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 vdd vb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
CCB vb 0 100f
* stand-ins for the steering switches' gates on P and P_N
CLP p 0 11f
CLN p_n 0 11f
* a copy of one starving unit, gate on VB, drain held at 1 V: its current
* shows how far I_STARVE follows IREF (it is not a copy of the replica)
VIST ist 0 1.0
XMSR ist vb 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.80 L=1 ad=0.144 as=0.144 pd=1.16 ps=1.16
.control
save i(vist) i(vqs) v(vdd) v(anode) v(p) v(p_n) v(gate) v(xsh.a_n) v(xsh.gl) v(xsh.b) v(xsh.vbs) v(vb) v(xsh.a_dly)

* --- run 1: IREF 0.5 uA
tran 1p 60n 0 5p
let half = v(vdd)[0]/2
let tw = -1
let t_pr = -1
let t_nf = -1
let t_pf = -1
let t_nr = -1
let t_an = -1
let t_ar = -1
let t_gr = -1
let t_gn = -1
let t_af = -1
meas tran tw TRIG v(p) VAL=$&half RISE=1 TARG v(p) VAL=$&half FALL=1
meas tran t_pr WHEN v(p)=$&half RISE=1
meas tran t_pf WHEN v(p)=$&half FALL=1
meas tran t_nf WHEN v(p_n)=$&half FALL=1
meas tran t_nr WHEN v(p_n)=$&half RISE=1
meas tran t_an WHEN v(anode)=0.5 RISE=1
meas tran t_ar WHEN v(xsh.a_n)=$&half RISE=1 TD=20n
meas tran t_gr WHEN v(gate)=$&half RISE=1
meas tran t_gn WHEN v(xsh.gl)=$&half RISE=1
meas tran t_af WHEN v(xsh.a_n)=$&half FALL=1
if (tw le 0) or (t_pr lt 0) or (t_pf lt 0) or (t_nf lt 0) or (t_nr lt 0)
  echo "ERROR: P or P_N edge missing at IREF 0.5 uA"
  quit 1
end
if (t_an lt 0) or (t_ar lt 0) or (t_gr lt 0) or (t_gn lt 0) or (t_af lt 0)
  echo "ERROR: anode, A_N or GL edge missing"
  quit 1
end
let tw_ns = tw*1e9
let skew_ps = 1e12*max(abs(t_pr - t_nf), abs(t_pf - t_nr))
let deadtime_ns = (t_ar - t_an)*1e9
let gmatch_ps = 1e12*abs((t_gn - t_gr) - (t_af - t_an))
* keep run 1's figures across the second run (a new plot hides these vectors)
set r_tw = "$&tw_ns"
set r_skew = "$&skew_ps"
set r_dead = "$&deadtime_ns"
set r_gm = "$&gmatch_ps"
let iqp = -1
meas tran iqp MAX i(vqs) FROM=15n TO=60n
if iqp le 0
  echo "ERROR: no quench current seen"
  quit 1
end
let bpk = -1
meas tran bpk MAX v(xsh.b) FROM=15n TO=60n
if bpk le 0
  echo "ERROR: node B not seen"
  quit 1
end
let b_peak_mv = 1000*(bpk - v(vdd)[0])
set r_bpk = "$&b_peak_mv"
let iqp_ua = iqp*1e6
set r_iq = "$&iqp_ua"
let ist1 = -1
meas tran ist1 AVG i(vist) FROM=1n TO=4n
if ist1 ge 0
  echo "ERROR: starving-unit copy carries no current at IREF 0.5 uA"
  quit 1
end
set r_ist = "$&ist1"
* --- run 2: IREF 1.0 uA
alterparam iref=1u
reset
tran 1p 60n 0 5p
let half = v(vdd)[0]/2
let tw2 = -1
meas tran tw2 TRIG v(p) VAL=$&half RISE=1 TARG v(p) VAL=$&half FALL=1
if tw2 le 0
  echo "ERROR: P pulse missing at IREF 1.0 uA"
  quit 1
end
let tw2_ns = tw2*1e9
let tw_ratio = $r_tw/tw2_ns
let ist2 = -1
meas tran ist2 AVG i(vist) FROM=1n TO=4n
if ist2 ge 0
  echo "ERROR: starving-unit copy carries no current at IREF 1.0 uA"
  quit 1
end
* I_STARVE rises by k = ist2/ist1 when IREF doubles; with T_W = fixed delay
* + ramp, the ramp's share of T_W at 0.5 uA is (1 - 1/tw_ratio)/(1 - 1/k)
let ist_ratio = ist2/$r_ist
let ramp_share_pct = 100*(1 - 1/tw_ratio)/(1 - 1/ist_ratio)
echo "tw_ns = $r_tw"
echo "tw2_ns = $&tw2_ns"
echo "tw_ratio = $&tw_ratio"
echo "istarve_ratio = $&ist_ratio"
echo "ramp_share_pct = $&ramp_share_pct"
echo "skew_ps = $r_skew"
echo "deadtime_ns = $r_dead"
echo "gmatch_ps = $r_gm"
echo "quench_peak_ua = $r_iq"
echo "b_over_vdd_mv = $r_bpk"
.endc
.end
