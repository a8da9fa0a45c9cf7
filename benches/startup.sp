serldo start-up on a supply ramp at 500 uA

.param iload=500e-6
.param rload={1.2/iload}
.param tramp=10u
.csparam tramp={tramp}
.param tmax=50n
.csparam tmax={tmax}

* supply ramp from 0, reference already at 0.6 V
Vin vin_src 0 PWL(0 0 {tramp} {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice
.include $ROOT/cells/serldo.spice
* TRIM0 to TRIM4 tied to VSS, the middle code
Xdut vin 0 vref vout 0 0 0 0 0 pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout vin xdut.gate xdut.cc i(vin)
let tstop = tramp + 140e-6
tran $&tmax $&tstop 0 $&tmax

* write the waveforms for the datasheet
set filetype=ascii
write startup.raw time vout vin i(vin)

* last time outside 1.20 V +- 2%
let outside = (vout lt 1.176) | (vout gt 1.224)
let last_out = vecmax(time * outside)
let settle = last_out * 1e6
let vout_end = vout[length(vout) - 1]
echo "vout_end_v = $&vout_end"
echo "settle_us = $&settle"

* peak and the pass device's drive at the peak
let peak = vecmax(vout)
let at_peak = (vout ge peak)
let gate_at_peak = vecmax(v(xdut.gate) * at_peak)
let drive = gate_at_peak - peak
echo "peak_v = $&peak"
echo "gate_minus_vout_at_peak_v = $&drive"

* peak supply current; the 50 ns step can miss the top of the spike, so take a figure for the datasheet with tmax=10n
let inrush = vecmax(abs(i(vin))) * 1000
echo "inrush_ma = $&inrush"

* milestones of the rise
let t_06 = -1
let t_10 = -1
let t_1176 = -1
meas tran t_06 when vout=0.6 rise=1
meas tran t_10 when vout=1.0 rise=1
meas tran t_1176 when vout=1.176 rise=1
let t_06_us = t_06 * 1e6
let t_10_us = t_10 * 1e6
let t_1176_us = t_1176 * 1e6
echo "t_0v6_us = $&t_06_us"
echo "t_1v0_us = $&t_10_us"
echo "t_1v176_us = $&t_1176_us"
.endc
.end
