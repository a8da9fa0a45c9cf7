serldo supply step from 1.6 V to 1.95 V and back, 1 us edges

.param iload=500e-6
.param rload={1.2/iload}

* supply ramp to the corner's supply, then 1.95 V, down to 1.6 V at 250 us and up again at 350 us
Vin vin_src 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.95 250u 1.95 251u 1.6 350u 1.6 351u 1.95)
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
save vout
tran 0.02u 450u 0 0.05u

* excursions against the settled output before each step
meas tran v_high_supply find v(vout) at=249u
meas tran v_dip min v(vout) from=250u to=350u
meas tran v_low_supply find v(vout) at=349u
meas tran v_peak max v(vout) from=350u to=450u
let line_up_mv = (v_peak - v_low_supply) * 1000
let line_down_mv = (v_high_supply - v_dip) * 1000
echo "line_peak_v = $&v_peak"
echo "line_up_mv = $&line_up_mv"
echo "line_down_mv = $&line_down_mv"
.endc
.end
