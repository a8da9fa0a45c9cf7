serldo macro, flat extraction: load step from 5 uA to 50 uA with 1 us edges, probed at its ports

* supply with a 10 us ramp, reference through its source impedance
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k
Vgnd vss 0 0

.include $ROOT/cells/serldo_core.spice
.include $ROOT/cells/serldo.spice
* TRIM0 to TRIM4 tied to VSS, the middle code
Xdut vin vss vref vout vss vss vss vss vss pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load, rising with the supply, then stepped up at 150 us and back at 250 us
Cload vout 0 1n
Iload vout 0 PWL(0 0 10u 5u 150u 5u 151u 50u 250u 50u 251u 5u)

.control
set num_threads=1
save vout i(vgnd)
tran 0.02u 350u 0 0.05u

* settled output and ground current before the step
meas tran v_before find v(vout) at=149u
meas tran ignd_avg avg i(vgnd) from=100u to=149u
let ignd_ua = ignd_avg * 1e6
echo "vout_v = $&v_before"
echo "ignd_ua = $&ignd_ua"

* undershoot, printed only for a macro that regulates before the step
meas tran v_low min v(vout) from=150u to=250u
let undershoot = (v_before - v_low) * 1000
if abs(v_before - 1.2) < 0.025
  echo "undershoot_mv = $&undershoot"
else
  echo "macro: VOUT $&v_before V before the step, more than 25 mV from 1.20 V, so no undershoot"
end
.endc
.end
