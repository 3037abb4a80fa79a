OLACOUNT core bench: reset, 0-count hold, 48 ideal packets 1 us apart, reads
* ----------------------------------------------------------------------------
* core.sp                  core and readout with ideal P / P_N
* ----------------------------------------------------------------------------
* Droop is read at the run's temperature: the drawn core's own row sets
* 85 C at every corner, the pixel configuration keeps each corner's own.
.include cells/olacount_core.spice
.include cells/olacount_readout.spice
.include benches/lib/sources.spice

VDD   vdd 0 {vdd}
XDUT  store p p_n vb rst vdd 0 olacount_core
XRO   store sel col vdd 0 olacount_readout
XIREF vdd vb olacount_iref
XLOAD col vdd 0 olacount_colload

* ideal packet drive: 0.45 ns flat top + two 50 ps edges = 0.5 ns at half
* swing. PWL, not PULSE: with 0.5 ns pulses and a 50 ns maximum step,
* ngspice's PULSE lost the breakpoints of some periods and skipped packets.
VP p 0 PWL(0 0 23u 0 23.00005u {vdd} 23.0005u {vdd} 23.00055u 0 24u 0
+ 24.00005u {vdd} 24.0005u {vdd} 24.00055u 0 25u 0 25.00005u {vdd}
+ 25.0005u {vdd} 25.00055u 0 26u 0 26.00005u {vdd} 26.0005u {vdd}
+ 26.00055u 0 27u 0 27.00005u {vdd} 27.0005u {vdd} 27.00055u 0 28u 0
+ 28.00005u {vdd} 28.0005u {vdd} 28.00055u 0 29u 0 29.00005u {vdd}
+ 29.0005u {vdd} 29.00055u 0 30u 0 30.00005u {vdd} 30.0005u {vdd}
+ 30.00055u 0 31u 0 31.00005u {vdd} 31.0005u {vdd} 31.00055u 0 32u 0
+ 32.00005u {vdd} 32.0005u {vdd} 32.00055u 0 33u 0 33.00005u {vdd}
+ 33.0005u {vdd} 33.00055u 0 34u 0 34.00005u {vdd} 34.0005u {vdd}
+ 34.00055u 0 35u 0 35.00005u {vdd} 35.0005u {vdd} 35.00055u 0 36u 0
+ 36.00005u {vdd} 36.0005u {vdd} 36.00055u 0 37u 0 37.00005u {vdd}
+ 37.0005u {vdd} 37.00055u 0 38u 0 38.00005u {vdd} 38.0005u {vdd}
+ 38.00055u 0 39u 0 39.00005u {vdd} 39.0005u {vdd} 39.00055u 0 40u 0
+ 40.00005u {vdd} 40.0005u {vdd} 40.00055u 0 41u 0 41.00005u {vdd}
+ 41.0005u {vdd} 41.00055u 0 42u 0 42.00005u {vdd} 42.0005u {vdd}
+ 42.00055u 0 43u 0 43.00005u {vdd} 43.0005u {vdd} 43.00055u 0 44u 0
+ 44.00005u {vdd} 44.0005u {vdd} 44.00055u 0 45u 0 45.00005u {vdd}
+ 45.0005u {vdd} 45.00055u 0 46u 0 46.00005u {vdd} 46.0005u {vdd}
+ 46.00055u 0 47u 0 47.00005u {vdd} 47.0005u {vdd} 47.00055u 0 48u 0
+ 48.00005u {vdd} 48.0005u {vdd} 48.00055u 0 49u 0 49.00005u {vdd}
+ 49.0005u {vdd} 49.00055u 0 50u 0 50.00005u {vdd} 50.0005u {vdd}
+ 50.00055u 0 51u 0 51.00005u {vdd} 51.0005u {vdd} 51.00055u 0 52u 0
+ 52.00005u {vdd} 52.0005u {vdd} 52.00055u 0 53u 0 53.00005u {vdd}
+ 53.0005u {vdd} 53.00055u 0 54u 0 54.00005u {vdd} 54.0005u {vdd}
+ 54.00055u 0 55u 0 55.00005u {vdd} 55.0005u {vdd} 55.00055u 0 56u 0
+ 56.00005u {vdd} 56.0005u {vdd} 56.00055u 0 57u 0 57.00005u {vdd}
+ 57.0005u {vdd} 57.00055u 0 58u 0 58.00005u {vdd} 58.0005u {vdd}
+ 58.00055u 0 59u 0 59.00005u {vdd} 59.0005u {vdd} 59.00055u 0 60u 0
+ 60.00005u {vdd} 60.0005u {vdd} 60.00055u 0 61u 0 61.00005u {vdd}
+ 61.0005u {vdd} 61.00055u 0 62u 0 62.00005u {vdd} 62.0005u {vdd}
+ 62.00055u 0 63u 0 63.00005u {vdd} 63.0005u {vdd} 63.00055u 0 64u 0
+ 64.00005u {vdd} 64.0005u {vdd} 64.00055u 0 65u 0 65.00005u {vdd}
+ 65.0005u {vdd} 65.00055u 0 66u 0 66.00005u {vdd} 66.0005u {vdd}
+ 66.00055u 0 67u 0 67.00005u {vdd} 67.0005u {vdd} 67.00055u 0 68u 0
+ 68.00005u {vdd} 68.0005u {vdd} 68.00055u 0 69u 0 69.00005u {vdd}
+ 69.0005u {vdd} 69.00055u 0 70u 0 70.00005u {vdd} 70.0005u {vdd}
+ 70.00055u 0)
VPN p_n 0 PWL(0 {vdd} 23u {vdd} 23.00005u 0 23.0005u 0 23.00055u {vdd}
+ 24u {vdd} 24.00005u 0 24.0005u 0 24.00055u {vdd} 25u {vdd} 25.00005u 0
+ 25.0005u 0 25.00055u {vdd} 26u {vdd} 26.00005u 0 26.0005u 0
+ 26.00055u {vdd} 27u {vdd} 27.00005u 0 27.0005u 0 27.00055u {vdd} 28u {vdd}
+ 28.00005u 0 28.0005u 0 28.00055u {vdd} 29u {vdd} 29.00005u 0 29.0005u 0
+ 29.00055u {vdd} 30u {vdd} 30.00005u 0 30.0005u 0 30.00055u {vdd} 31u {vdd}
+ 31.00005u 0 31.0005u 0 31.00055u {vdd} 32u {vdd} 32.00005u 0 32.0005u 0
+ 32.00055u {vdd} 33u {vdd} 33.00005u 0 33.0005u 0 33.00055u {vdd} 34u {vdd}
+ 34.00005u 0 34.0005u 0 34.00055u {vdd} 35u {vdd} 35.00005u 0 35.0005u 0
+ 35.00055u {vdd} 36u {vdd} 36.00005u 0 36.0005u 0 36.00055u {vdd} 37u {vdd}
+ 37.00005u 0 37.0005u 0 37.00055u {vdd} 38u {vdd} 38.00005u 0 38.0005u 0
+ 38.00055u {vdd} 39u {vdd} 39.00005u 0 39.0005u 0 39.00055u {vdd} 40u {vdd}
+ 40.00005u 0 40.0005u 0 40.00055u {vdd} 41u {vdd} 41.00005u 0 41.0005u 0
+ 41.00055u {vdd} 42u {vdd} 42.00005u 0 42.0005u 0 42.00055u {vdd} 43u {vdd}
+ 43.00005u 0 43.0005u 0 43.00055u {vdd} 44u {vdd} 44.00005u 0 44.0005u 0
+ 44.00055u {vdd} 45u {vdd} 45.00005u 0 45.0005u 0 45.00055u {vdd} 46u {vdd}
+ 46.00005u 0 46.0005u 0 46.00055u {vdd} 47u {vdd} 47.00005u 0 47.0005u 0
+ 47.00055u {vdd} 48u {vdd} 48.00005u 0 48.0005u 0 48.00055u {vdd} 49u {vdd}
+ 49.00005u 0 49.0005u 0 49.00055u {vdd} 50u {vdd} 50.00005u 0 50.0005u 0
+ 50.00055u {vdd} 51u {vdd} 51.00005u 0 51.0005u 0 51.00055u {vdd} 52u {vdd}
+ 52.00005u 0 52.0005u 0 52.00055u {vdd} 53u {vdd} 53.00005u 0 53.0005u 0
+ 53.00055u {vdd} 54u {vdd} 54.00005u 0 54.0005u 0 54.00055u {vdd} 55u {vdd}
+ 55.00005u 0 55.0005u 0 55.00055u {vdd} 56u {vdd} 56.00005u 0 56.0005u 0
+ 56.00055u {vdd} 57u {vdd} 57.00005u 0 57.0005u 0 57.00055u {vdd} 58u {vdd}
+ 58.00005u 0 58.0005u 0 58.00055u {vdd} 59u {vdd} 59.00005u 0 59.0005u 0
+ 59.00055u {vdd} 60u {vdd} 60.00005u 0 60.0005u 0 60.00055u {vdd} 61u {vdd}
+ 61.00005u 0 61.0005u 0 61.00055u {vdd} 62u {vdd} 62.00005u 0 62.0005u 0
+ 62.00055u {vdd} 63u {vdd} 63.00005u 0 63.0005u 0 63.00055u {vdd} 64u {vdd}
+ 64.00005u 0 64.0005u 0 64.00055u {vdd} 65u {vdd} 65.00005u 0 65.0005u 0
+ 65.00055u {vdd} 66u {vdd} 66.00005u 0 66.0005u 0 66.00055u {vdd} 67u {vdd}
+ 67.00005u 0 67.0005u 0 67.00055u {vdd} 68u {vdd} 68.00005u 0 68.0005u 0
+ 68.00055u {vdd} 69u {vdd} 69.00005u 0 69.0005u 0 69.00055u {vdd} 70u {vdd}
+ 70.00005u 0 70.0005u 0 70.00055u {vdd})
* RST and SEL: bench sources with 100 ps edges and 1 kohm
VRST  rsrc 0 PWL(0 {vdd} 0.2u {vdd} 0.2001u 0)
RR    rsrc rst 1k
VSEL  ssrc 0 PWL(0 0 22.1u 0 22.1001u {vdd} 22.4u {vdd} 22.4001u 0
+ 38.1u 0 38.1001u {vdd} 38.4u {vdd} 38.4001u 0
+ 54.1u 0 54.1001u {vdd} 54.4u {vdd} 54.4001u 0
+ 70.1u 0 70.1001u {vdd} 70.4u {vdd} 70.4001u 0)
RS    ssrc sel 1k
* temperature sense (1 V at 27 C, +1%/K) for droop_temp_c
ITS   0 tsense 1m
RTS   tsense 0 1k tc1=0.01

.control
save v(store) v(xdut.x) v(xdut.rst_n) v(col) v(vdd) v(tsense)
tran 1n 92.1u 0 50n
let bad = 0
let tsv = -999
meas tran tsv FIND v(tsense) AT=0.1u
let vsup = -999
meas tran vsup FIND v(vdd) AT=0.1u
if tsv = -999
  let bad = bad + 1
end
if vsup = -999
  let bad = bad + 1
end
let tempc = 27 + (tsv - 1) * 100

* ---- 49 samples of STORE, SEL low ----
let st = vector(49)
let k = 0
while k < 49
  let ts = 22.95u + k * 1u
  let ms = -999
  meas tran ms FIND v(store) AT=$&ts
  if ms = -999
    let bad = bad + 1
  end
  let st[k] = ms
  let k = k + 1
end

* ---- node X near the end of packets 1 and 48 ----
let x1 = -999
let x48 = -999
meas tran x1 FIND v(xdut.x) AT=23.00045u
meas tran x48 FIND v(xdut.x) AT=70.00045u
if x1 = -999
  let bad = bad + 1
end
if x48 = -999
  let bad = bad + 1
end
let x_swing_mv = abs(x1 - x48) * 1000
let x_first_v = x1
* SW1 headroom: VGS during the last packet, and its VDS there
let sw1_vgs_v = vsup - x48
let sw1_vds_last_v = st[47] - x48

* ---- reset: level, pedestal, settling ----
let rlev = -999
meas tran rlev FIND v(store) AT=1.15u
if rlev = -999
  let bad = bad + 1
end
let reset_level_v = rlev
let pedestal_mv = abs(rlev - vsup) * 1000
let pedestal_signed_mv = (rlev - vsup) * 1000
let tm = time
let outb = abs(v(store) - rlev) gt 1e-3
let win = (tm gt 0.20005u) * (tm lt 1.15u)
let tlast = vecmax(tm * outb * win)
let reset_done_ns = 0
if tlast > 0
  let reset_done_ns = (tlast - 0.20005u) * 1e9
end
* RST_N within 50 mV of VDD: MRST off, the earliest time a gate is safe even
* where STORE already sits within 1 mV of its final level. The search ends
* 0.95 us after RST falls: RST_N still short of VDD - 50 mV there is an error,
* not a figure, so that row reset_wait (at most 1000 ns) can never pass on a
* reset that has not finished inside the window
let rnchk = -999
meas tran rnchk FIND v(xdut.rst_n) AT=1.15u
if rnchk = -999
  let bad = bad + 1
end
if rnchk < (vsup - 0.05)
  echo "ERROR: RST_N has not reached VDD - 50 mV 0.95 us after RST fell"
  let bad = bad + 1
end
let rnlo = v(xdut.rst_n) lt (vsup - 0.05)
let tlast = vecmax(tm * rnlo * win)
let rstn_done_ns = 0
if tlast > 0
  let rstn_done_ns = (tlast - 0.20005u) * 1e9
end

* ---- holds ----
let h0a = -999
let h0b = -999
let h48a = -999
let h48b = -999
meas tran h0a FIND v(store) AT=1.2u
meas tran h0b FIND v(store) AT=21.2u
meas tran h48a FIND v(store) AT=72u
meas tran h48b FIND v(store) AT=92u
if h0a = -999
  let bad = bad + 1
end
if h0b = -999
  let bad = bad + 1
end
if h48a = -999
  let bad = bad + 1
end
if h48b = -999
  let bad = bad + 1
end
let droop0_mv_20us = abs(h0a - h0b) * 1000
let droop_mv_20us = abs(h48a - h48b) * 1000
let droop0_signed_mv = (h0b - h0a) * 1000
let droop_signed_mv = (h48b - h48a) * 1000
* droop in steps of this run: the mean of its 48 steps
let mean_step_mv = (st[0] - st[48]) / 48 * 1000
if mean_step_mv < 1
  echo "ERROR: mean step of $&mean_step_mv mV, no packets reached STORE"
  let bad = bad + 1
  let mean_step_mv = 1
end
let droop0_steps = droop0_mv_20us / mean_step_mv
let droop48_steps = droop_mv_20us / mean_step_mv

* ---- reads: SEL rising at tr, STORE and COL at the end of SEL high ----
let rk = vector(4)
let rk[0] = 0
let rk[1] = 16
let rk[2] = 32
let rk[3] = 48
let colv = vector(4)
let strd = vector(4)
let jump = vector(4)
let resid = vector(4)
let settle = vector(4)
let j = 0
while j < 4
  let tr = 22.1u + rk[j] * 1u
  let tb = tr - 10n
  let te = tr + 0.29u
  let te2 = tr + 0.25u
  let ta = tr + 0.85u
  let sb = -999
  let se = -999
  let sa = -999
  let ce = -999
  let ce2 = -999
  meas tran sb FIND v(store) AT=$&tb
  meas tran se FIND v(store) AT=$&te
  meas tran sa FIND v(store) AT=$&ta
  meas tran ce FIND v(col) AT=$&te
  meas tran ce2 FIND v(col) AT=$&te2
  if sb = -999
    let bad = bad + 1
  end
  if se = -999
    let bad = bad + 1
  end
  if sa = -999
    let bad = bad + 1
  end
  if ce = -999
    let bad = bad + 1
  end
  if ce2 = -999
    let bad = bad + 1
  end
  let colv[j] = ce
  let strd[j] = se
  let jump[j] = se - sb
  let resid[j] = sa - sb
  let settle[j] = ce - ce2
  let j = j + 1
end
let sel_jump_mv = abs(jump[0]) * 1000
let sel_jump48_mv = abs(jump[3]) * 1000
let sel_resid_mv = vecmax(abs(resid)) * 1000
let col_settle_mv = vecmax(abs(settle)) * 1000
let sf_gain = (colv[0] - colv[3]) / (strd[0] - strd[3])
let sfres = colv - mean(colv) - sf_gain * (strd - mean(strd))
let sf_nonlin_mv = vecmax(abs(sfres)) * 1000
let col_v_c0 = colv[0]
let col_v_c16 = colv[1]
let col_v_c32 = colv[2]
let col_v_c48 = colv[3]
let store_rd_v_c0 = strd[0]
let store_rd_v_c48 = strd[3]

if bad > 0
  echo "ERROR: $&bad measures failed"
  quit 1
end

* ---- samples for the post script (tools/measure.py) ----
let count = vector(49)
setscale count
set wr_singlescale
set appendwrite
echo "# count store_v" > core_samples.txt
wrdata core_samples.txt st

echo "x_swing_mv = $&x_swing_mv"
echo "x_first_v = $&x_first_v"
echo "sw1_vgs_v = $&sw1_vgs_v"
echo "sw1_vds_last_v = $&sw1_vds_last_v"
echo "reset_level_v = $&reset_level_v"
echo "pedestal_mv = $&pedestal_mv"
echo "reset_done_ns = $&reset_done_ns"
echo "rstn_done_ns = $&rstn_done_ns"
echo "droop0_mv_20us = $&droop0_mv_20us"
echo "droop_mv_20us = $&droop_mv_20us"
echo "droop_temp_c = $&tempc"
echo "mean_step_mv = $&mean_step_mv"
echo "droop_steps = $&droop0_steps"
echo "droop_steps = $&droop48_steps"
echo "sel_jump_mv = $&sel_jump_mv"
echo "sel_jump48_mv = $&sel_jump48_mv"
echo "sel_resid_mv = $&sel_resid_mv"
echo "col_v_c0 = $&col_v_c0"
echo "col_v_c16 = $&col_v_c16"
echo "col_v_c32 = $&col_v_c32"
echo "col_v_c48 = $&col_v_c48"
echo "store_rd_v_c0 = $&store_rd_v_c0"
echo "store_rd_v_c48 = $&store_rd_v_c48"
echo "sf_gain = $&sf_gain"
echo "sf_nonlin_mv = $&sf_nonlin_mv"
echo "col_settle_mv = $&col_settle_mv"
echo "# signed: droop0 $&droop0_signed_mv mV, droop48 $&droop_signed_mv mV, pedestal $&pedestal_signed_mv mV"
.endc
.end
