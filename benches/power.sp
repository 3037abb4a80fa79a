OLACOUNT power bench: pixel current at a 1 MHz event rate
* Reset until 0.5 us; 20 events at 1 MHz from 1.5 us, gate open, SEL low.
* I(VDD) carries the pixel and IREF (its source hangs on VDD); the column
* load has its own supply and the cathode its own, so neither is counted.
* Prints ipix_ua, the mean of I(VDD) over the 20 us from 1.0 us.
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
