OLACOUNT quench bench: recharge current against the anode voltage
* ----------------------------------------------------------------------------
* quench.sp                recharge current of the quench alone
* ----------------------------------------------------------------------------
.include cells/olacount_quench.spice

VDD  vdd 0 {vdd}
VA   anode 0 1.5
* the quench's VSS through a 0 V source measures its current
XQ   anode qs vdd olacount_quench
VQS  qs 0 0

.control
save i(vqs)
dc va 0 1.5 0.01

* ---- current at three anode levels ----
let bad = 0
let i15 = -999
let i10 = -999
let i05 = -999
meas dc i15 FIND i(vqs) AT=1.5
meas dc i10 FIND i(vqs) AT=1.0
meas dc i05 FIND i(vqs) AT=0.5
if i15 = -999
  let bad = bad + 1
end
if i10 = -999
  let bad = bad + 1
end
if i05 = -999
  let bad = bad + 1
end
if bad > 0
  echo "ERROR: $&bad measures failed"
  quit 1
end

let irecharge_ua = abs(i15) * 1e6
let i_anode_1v0_ua = abs(i10) * 1e6
let i_anode_0v5_ua = abs(i05) * 1e6
echo "irecharge_ua = $&irecharge_ua"
echo "i_anode_1v0_ua = $&i_anode_1v0_ua"
echo "i_anode_0v5_ua = $&i_anode_0v5_ua"
.endc
.end
