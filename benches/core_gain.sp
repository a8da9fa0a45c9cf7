serldo amplifier gain on the core alone

* supply, bias current from a high impedance, VOUT held by a source
Vin vin 0 {vdd}
Ib vin ib 150n
Vref vref_src 0 0.6
Rref vref_src inp 50k
Vfb fb_src 0 0.6
Rfb fb_src fb 1k
Vout vout 0 1.2

.include $ROOT/cells/serldo_pass.spice
* TRIM0 to TRIM4 tied to VSS, the middle code
Xcore vin 0 inp fb vout gate cc ib 0 0 0 0 0 sense serldo_core
Xpass vin gate vout cc serldo_pass

.control
set num_threads=1
* Sweep FB across the high-gain region and take the steepest slope of V(GATE).
dc vfb 0.57 0.63 0.05m
let slope = abs(deriv(v(gate)))
let gain = vecmax(slope)
let gain_db = 20 * log10(gain)
let at_peak = (slope ge gain)
let fb_peak_mv = 1000 * (vecmax(v(fb) * at_peak) - 0.6)
echo "gain_db = $&gain_db"
echo "fb_at_peak_mv = $&fb_peak_mv"
.endc
.end
