OLACOUNT column AC bench: loop gain in both phases, output noise, range
* ----------------------------------------------------------------------------
* column_ac.sp             column loop gain, phase margins and noise
* ----------------------------------------------------------------------------
* The loop is broken at the amplifier's inverting input: LB gives INN the
* clamp's operating point (OUT), CB brings the test signal, and RN holds the
* network node N. Five copies share the reference: the
* loop with the clamp open, the loop with the clamp closed, the closed loop
* with the clamp open for the noise (N takes its DC level from OUT through
* LQ), the whole column for the supply current, and the amplifier as an
* inverter with a gain of 2 (100 Mohm each way) for the gain at the ends
* of OUT's range.
.param vref_dc = 1.3
.param vcol_dc = 1.0
.param big_l   = 1e9
.param big_c   = 1

* Under KLU, .noise gives no result here, so the sparse solver is named.
.options sparse

* ---- supplies and bias -----------------------------------------------------
* Each copy has its own supply, so VDDD carries one column alone.
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}
VDDQ  vddq  0 {vdd}
VDDD  vddd  0 {vdd}
VDDR  vddr  0 {vdd}
VDDI  vddi  0 {vdd}
IBA   vddi  ibias_a 2u
RBA   vddi  ibias_a 100meg
IBC   vddi  ibias_c 2u
RBC   vddi  ibias_c 100meg
IBQ   vddi  ibias_q 2u
RBQ   vddi  ibias_q 100meg
IBD   vddi  ibias_d 2u
RBD   vddi  ibias_d 100meg
IBR   vddi  ibias_r 2u
RBR   vddi  ibias_r 100meg

* ---- reference, column and clamp -------------------------------------------
VREF  rsrc  0 {vref_dc}
RREF  rsrc  vref 1k
CREF  vref  0 10p
VCOL  col   0 {vcol_dc}
VCOLQ colq  0 {vcol_dc} ac 0
VCL0  csrc0 0 0
RCL0  csrc0 clamp0 1k
VCL1  csrc1 0 {vdd}
RCL1  csrc1 clamp1 1k

* ---- loop broken, clamp open -----------------------------------------------
XNETA col n_a out_a clamp0 vdda 0            olacount_column_network
XAMPA inn_a vref out_a ibias_a vdda 0        olacount_column_amplifier
CLA   out_a 0 0.5p
LBA   out_a inn_a {big_l}
CBA   tst_a inn_a {big_c}
VTA   tst_a 0 0 ac 1
RNA   n_a vref 1e12

* ---- loop broken, clamp closed ---------------------------------------------
XNETC col n_c out_c clamp1 vddc 0            olacount_column_network
XAMPC inn_c vref out_c ibias_c vddc 0        olacount_column_amplifier
CLC   out_c 0 0.5p
LBC   out_c inn_c {big_l}
CBC   tst_c inn_c {big_c}
VTC   tst_c 0 0 ac 1
RNC   n_c vref 1e12

* ---- closed loop, clamp open, for the noise --------------------------------
XNETQ colq n_q out_q clamp0 vddq 0           olacount_column_network
XAMPQ n_q vref out_q ibias_q vddq 0          olacount_column_amplifier
CLQ   out_q 0 0.5p
LQ    out_q n_q {big_l}

* ---- whole column, clamp closed, for the supply current --------------------
XDUT  col ibias_d vref clamp1 out_d vddd 0   olacount_column
CLD   out_d 0 0.5p

* ---- amplifier as an inverter, for the range -------------------------------
* OUT = 2 x VREF - VS. FB carries the DC feedback into INN through LR; at
* AC, INN carries the test signal alone.
VS    ssrc  0 {vref_dc}
RIN   ssrc  fb 100meg
RFB   out_r fb 100meg
LR    fb    inn_r {big_l}
CR    tst_r inn_r {big_c}
VTR   tst_r 0 0 ac 1
XAMPR inn_r vref out_r ibias_r vddr 0        olacount_column_amplifier
CLR   out_r 0 0.5p

.control
op
let iamp_ua = -i(vddd) * 1e6
let out_clamp_v = v(out_d)
let vs_top = v(rsrc) - 0.03
let vs_bot = v(rsrc) + 1.05
set r_iamp = "$&iamp_ua"
set r_outc = "$&out_clamp_v"
set r_vstop = "$&vs_top"
set r_vsbot = "$&vs_bot"

* ---- loop gain -------------------------------------------------------------
ac dec 20 1 1g
let t_a = -v(n_a) / v(inn_a)
let t_c = -v(n_c) / v(inn_c)
let tdb_a = db(t_a)
let tdb_c = db(t_c)
let tph_a = 180 / pi * cph(t_a)
let tph_c = 180 / pi * cph(t_c)
let adb = db(v(out_a) / v(inn_a))
let dc_gain_db = adb[0]

let ugf_a = -999
let ugf_c = -999
meas ac ugf_a WHEN tdb_a=0 FALL=1
meas ac ugf_c WHEN tdb_c=0 FALL=1
if (ugf_a = -999) or (ugf_c = -999)
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end
let ph_a = -999
let ph_c = -999
meas ac ph_a FIND tph_a AT=ugf_a
meas ac ph_c FIND tph_c AT=ugf_c
if (ph_a = -999) or (ph_c = -999)
  echo "ERROR: loop phase at the crossing not found"
  quit 1
end
let pm_open_deg = 180 + ph_a
let pm_clamp_deg = 180 + ph_c
let ugf_open_mhz = ugf_a / 1e6
let ugf_clamp_mhz = ugf_c / 1e6
set r_gain = "$&dc_gain_db"
set r_pmo = "$&pm_open_deg"
set r_pmc = "$&pm_clamp_deg"
set r_ugo = "$&ugf_open_mhz"
set r_ugc = "$&ugf_clamp_mhz"

* ---- gain at the ends of OUT's range ---------------------------------------
* OUT from VREF + 30 mV down to VREF - 1.05 V
alter vs dc = $r_vstop
ac lin 1 10 10
let gain_top_db = db(v(out_r))
set r_gtop = "$&gain_top_db"
op
let out_top_v = v(out_r)
set r_otop = "$&out_top_v"
alter vs dc = $r_vsbot
ac lin 1 10 10
let gain_bottom_db = db(v(out_r))
set r_gbot = "$&gain_bottom_db"
op
let out_bottom_v = v(out_r)
set r_obot = "$&out_bottom_v"

* ---- output noise, clamp open ----------------------------------------------
* the integrated noise is the current plot after .noise
noise v(out_q) vcolq dec 20 1k 100meg
let out_noise_uv = onoise_total * 1e6

echo "dc_gain_db = $r_gain"
echo "pm_open_deg = $r_pmo"
echo "pm_clamp_deg = $r_pmc"
echo "ugf_open_mhz = $r_ugo"
echo "ugf_clamp_mhz = $r_ugc"
echo "iamp_ua = $r_iamp"
echo "out_noise_uv = $&out_noise_uv"
echo "out_clamp_v = $r_outc"
echo "gain_top_db = $r_gtop"
echo "gain_bottom_db = $r_gbot"
echo "out_top_v = $r_otop"
echo "out_bottom_v = $r_obot"
.endc
.end
