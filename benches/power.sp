OLACOUNT power bench: pixel current at a 1 MHz event rate
* ----------------------------------------------------------------------------
* power.sp                 pixel current at a 1 MHz event rate
* ----------------------------------------------------------------------------
* I(VDD) carries the pixel and IREF; the column load and the cathode have
* supplies of their own.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

VGATE gsrc 0 {vdd}
VRST  rsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0)
VSEL  ssrc 0 0
* Photon trains are repeating PWL sources: ngspice's PULSE source misses
* pulses that are narrow against their period (a breakpoint lost to rounding).
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0 {0.5u-p} 0 {0.5u+p} 1 {0.5u+w} 1 {0.5u+w+2*p} 0 1u 0 r=0 td=1u)

.control
save i(vdd)
tran 100p 21.0u 0 20n
let ia = -999
meas tran ia AVG i(vdd) FROM=1.0u TO=21.0u
if ia = -999
  echo "ERROR: power bench: mean supply current not measured"
  quit 1
end
let ipix = abs(ia)*1e6
echo "ipix_ua = $&ipix"
.endc
.end
