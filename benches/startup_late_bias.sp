serldo start-up with a late bias current, diagnostic

.param iload=500e-6
.param rload={1.2/iload}
.param tlate=10u

* supply ramp from 0, reference already at 0.6 V
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice

* An ideal current stands in for serldo_bias here, so that its arrival time can be forced.
Ibias vin ib PWL(0 0 {tlate} 0 {tlate + 1u} 150n)
Ibiaspg vin ibpg PWL(0 0 {tlate} 0 {tlate + 1u} 75n)
* TRIM0 to TRIM4 tied to VSS at the level shifters, the middle code
Xcore vin 0 vref fb vout gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Xpg vin 0 vref sense ibpg pg serldo_pg
Xtrim vin 0 vout 0 0 0 0 0 t0 t1 t2 t3 t4 serldo_trimin
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout gate
tran 0.05u 200u 0 0.05u
let peak = vecmax(vout)
let at_peak = (vout ge peak)
let gate_at_peak = vecmax(v(gate) * at_peak)
let drive = gate_at_peak - peak
let outside = (vout lt 1.176) | (vout gt 1.224)
let settle = vecmax(time * outside) * 1e6
echo "late_peak_v = $&peak"
echo "late_gate_minus_vout_at_peak_v = $&drive"
echo "late_settle_us = $&settle"
.endc
.end
