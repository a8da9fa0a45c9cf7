serldo load step from 5 uA to 50 uA with 1 us edges

* supply ramp, then the regulator settles before the step
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice
.include $ROOT/cells/serldo.spice
* TRIM0 to TRIM4 tied to VSS, the middle code
Xdut vin 0 vref vout 0 0 0 0 0 pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load, rising with the supply, then stepped up at 150 us and back at 250 us
Cload vout 0 1n
Iload vout 0 PWL(0 0 10u 5u 150u 5u 151u 50u 250u 50u 251u 5u)

.control
set num_threads=1
save vout
save @iload[current]
tran 0.02u 350u 0 0.05u

* write the waveforms for the datasheet
set filetype=ascii
write step.raw vout @iload[current]

* undershoot against the settled output before the step
meas tran v_before find v(vout) at=149u
meas tran v_low min v(vout) from=150u to=250u
meas tran v_high max v(vout) from=250u to=350u
meas tran v_end find v(vout) at=349u
let undershoot = (v_before - v_low) * 1000
let overshoot = (v_high - v_end) * 1000
echo "v_before_v = $&v_before"
echo "undershoot_mv = $&undershoot"
echo "release_overshoot_mv = $&overshoot"
.endc
.end
