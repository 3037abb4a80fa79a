OLACOUNT power bench: pixel current, 1 MHz events, gate at 50 MHz
* ----------------------------------------------------------------------------
* power.sp                 pixel current with the gate running
* ----------------------------------------------------------------------------
* I(VDD) carries the pixel and IREF; the column load and the cathode have
* supplies of their own. GATE opens 2 ns windows every 20 ns, the
* sequencer's shortest period, and each event falls 1 ns into a window.
.include cells/olacount_pixel.spice
.include benches/lib/spad.spice
.include benches/lib/sources.spice
.include benches/lib/frame.spice

.param fgate = 50e6
.param twin  = 2n
.param tgate = {1/fgate}
VGATE gsrc 0 PULSE(0 {vdd} {1.5u - twin/2 - 50p} 100p 100p {twin - 100p} {tgate})
VRST  rsrc 0 PWL(0 {vdd} 0.45u {vdd} 0.4501u 0)
VSEL  ssrc 0 0
* Photon trains are repeating PWL sources: ngspice's PULSE source misses
* pulses that are narrow against their period (a breakpoint lost to rounding).
.param p = 10p
.param w = 50p
VPH   ph   0 PWL(0 0 {0.5u-p} 0 {0.5u+p} 1 {0.5u+w} 1 {0.5u+w+2*p} 0 1u 0 r=0 td=1u)

.control
save i(vdd)
tran 100p 21.5u 0 20n
let ia = -999
meas tran ia AVG i(vdd) FROM=1.5u TO=21.5u
if ia = -999
  echo "ERROR: power bench: mean supply current not measured"
  quit 1
end
let ipix = abs(ia)*1e6
echo "ipix_ua = $&ipix"
.endc
.end
