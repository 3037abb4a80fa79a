OLACOUNT column step bench: CDS read of a small and a large reset step
* ----------------------------------------------------------------------------
* column_step.sp           column read phases, settling and start-up
* ----------------------------------------------------------------------------
* RF stands for the follower that drives COL.
.param vref_dc = 1.3
.param rf      = 30k
.param isink   = 2u
.param dv_sm   = 0.02
.param dv_lg   = 0.5
.param col_sm  = 1.0
.param col_lg  = 0.55
.param t_open  = 0.6u
.param t_step  = 0.65u
.param t_next  = 1.7u
.param t_clamp = 1.75u
.param t_hold  = 0.6u
.param t_ramp  = 0.2u
.param tr      = 100p
.param src_sm  = {col_sm + isink*rf}
.param src_lg  = {col_lg + isink*rf}

* ---- supplies and bias -----------------------------------------------------
VDD   vdd   0 {vdd}
IBS   vdd   ibias_s {isink}
RBS   vdd   ibias_s 100meg
IBL   vdd   ibias_l {isink}
RBL   vdd   ibias_l 100meg
VREF  rsrc  0 {vref_dc}
RREF  rsrc  vref 1k
CREF  vref  0 10p

* ---- clamp: high at the start and for the next row ------------------------
VCL   csrc  0 PWL(0 {vdd} {t_open} {vdd} {t_open + tr} 0
+                {t_clamp} 0 {t_clamp + tr} {vdd} {t_clamp + t_hold} {vdd} {t_clamp + t_hold + tr} 0)
RCL   csrc  clamp 1k

* ---- small step ------------------------------------------------------------
* RF also carries the sink's current, so each source sits isink x rf above
* the COL level that it stands for.
VCS   fsrc_s 0 PWL(0 {src_sm} {t_step} {src_sm} {t_step + tr} {src_sm + dv_sm}
+                  {t_next} {src_sm + dv_sm} {t_next + tr} {src_sm})
RFS   fsrc_s col_s {rf}
CCS   col_s 0 0.3p
XSM   col_s ibias_s vref clamp out_s vdd 0 olacount_column
COUTS out_s 0 0.5p

* ---- large step ------------------------------------------------------------
VCLG  fsrc_l 0 PWL(0 {src_lg} {t_step} {src_lg} {t_step + tr} {src_lg + dv_lg}
+                  {t_next} {src_lg + dv_lg} {t_next + tr} {src_lg})
RFL   fsrc_l col_l {rf}
CCL   col_l 0 0.3p
XLG   col_l ibias_l vref clamp out_l vdd 0 olacount_column
COUTL out_l 0 0.5p

* ---- start-up: every source ramps up with the supply -----------------------
VDDU  vddu  0 PWL(0 0 {t_ramp} {vdd})
IBU   vddu  ibias_u PWL(0 0 {t_ramp} {isink})
RBU   vddu  ibias_u 100meg
VREFU rsrcu 0 PWL(0 0 {t_ramp} {vref_dc})
RREFU rsrcu vrefu 1k
CREFU vrefu 0 10p
VCLU  csrcu 0 PWL(0 0 {t_ramp} {vdd})
RCLU  csrcu clampu 1k
VCU   fsrc_u 0 PWL(0 0 {t_ramp} {src_sm})
RFU   fsrc_u col_u {rf}
CCU   col_u 0 0.3p
XUP   col_u ibias_u vrefu clampu out_u vddu 0 olacount_column
COUTU out_u 0 0.5p

.control
* the times below follow t_open, t_step, t_next, t_clamp, t_hold and t_ramp
save v(out_s) v(out_l) v(out_u) v(col_s) v(col_l) v(clamp)
tran 0.1n 2.4u 0 0.5n

* ---- levels ----------------------------------------------------------------
let bad = 0
let os_clamp = -999
let os_zero = -999
let os_end = -999
let cs_zero = -999
let cs_end = -999
let ol_zero = -999
let ol_end = -999
let cl_zero = -999
let cl_end = -999
let ou_end = -999
let ol_clamp = -999
let ol_next = -999
meas tran os_clamp FIND v(out_s) AT=0.59u
meas tran os_zero FIND v(out_s) AT=0.649u
meas tran os_end FIND v(out_s) AT=1.69u
meas tran cs_zero FIND v(col_s) AT=0.649u
meas tran cs_end FIND v(col_s) AT=1.69u
meas tran ol_zero FIND v(out_l) AT=0.649u
meas tran ol_end FIND v(out_l) AT=1.69u
meas tran cl_zero FIND v(col_l) AT=0.649u
meas tran cl_end FIND v(col_l) AT=1.69u
meas tran ou_end FIND v(out_u) AT=2.39u
meas tran ol_clamp FIND v(out_l) AT=0.59u
meas tran ol_next FIND v(out_l) AT=2.34u
if os_clamp = -999
  let bad = bad + 1
end
if os_zero = -999
  let bad = bad + 1
end
if os_end = -999
  let bad = bad + 1
end
if cs_zero = -999
  let bad = bad + 1
end
if cs_end = -999
  let bad = bad + 1
end
if ol_zero = -999
  let bad = bad + 1
end
if ol_end = -999
  let bad = bad + 1
end
if cl_zero = -999
  let bad = bad + 1
end
if cl_end = -999
  let bad = bad + 1
end
if ou_end = -999
  let bad = bad + 1
end
if ol_clamp = -999
  let bad = bad + 1
end
if ol_next = -999
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures failed"
  quit 1
end

* ---- gain and settling -----------------------------------------------------
* The stage inverts; the gains are magnitudes.
let gain = abs((os_end - os_zero) / (cs_end - cs_zero))
let gain_large = abs((ol_end - ol_zero) / (cl_end - cl_zero))
let out_zero_v = os_zero
let inject_mv = (os_zero - os_clamp) * 1e3
let tm = time
let win = (tm gt 0.65u) * (tm lt 1.69u)
let tlast_s = vecmax(tm * win * (abs(v(out_s) - os_end) ge 0.5e-3))
let tlast_l = vecmax(tm * win * (abs(v(out_l) - ol_end) ge 0.5e-3))
let settle_small_ns = (tlast_s - 0.65u) * 1e9
let settle_large_ns = (tlast_l - 0.65u) * 1e9
if (settle_small_ns le 0) or (settle_large_ns le 0)
  echo "ERROR: OUT never left its level at the COL step"
  quit 1
end
if (settle_small_ns ge 1000) or (settle_large_ns ge 1000)
  echo "ERROR: OUT still moving at the end of the run"
  quit 1
end
let settle_ns = max(settle_small_ns, settle_large_ns)

* ---- next row: the clamp settles after a 1 V swing of OUT ------------------
let clamp_err_mv = abs(ol_next - ol_clamp) * 1e3

* ---- start-up --------------------------------------------------------------
let tlast_u = vecmax(tm * (tm lt 2.39u) * (abs(v(out_u) - ou_end) ge 1e-3))
let startup_ns = (tlast_u - 0.2u) * 1e9
if startup_ns ge 2000
  echo "ERROR: OUT not settled at the end of the start-up run"
  quit 1
end

echo "gain = $&gain"
echo "gain_large = $&gain_large"
echo "settle_ns = $&settle_ns"
echo "settle_small_ns = $&settle_small_ns"
echo "settle_large_ns = $&settle_large_ns"
echo "out_zero_v = $&out_zero_v"
echo "inject_mv = $&inject_mv"
echo "clamp_err_mv = $&clamp_err_mv"
echo "startup_ns = $&startup_ns"
.endc
.end
