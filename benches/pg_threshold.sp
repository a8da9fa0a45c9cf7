serldo power-good rising threshold, one mismatch sample a run

.param iload=100e-6
.param rload={1.2/iload}
.csparam vdd={vdd}

* supply ramp, reference through its source impedance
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

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

* output held through 1 Ohm: 1.0 V, then up at 1 mV/us to 1.14 V
Vhold hold_src 0 PWL(0 0 20u 1.0 40u 1.0 180u 1.14)
Rhold hold_src vout 1

.control
set num_threads=1
save vout pg
let vhalf = vdd / 2
tran 0.1u 180u 0 0.1u

* VOUT where PG rises
let t_rise = -1
meas tran t_rise when v(pg)=$&vhalf rise=1 from=40u
if t_rise > 0
  meas tran vrise find v(vout) at=$&t_rise
  echo "rise_v = $&vrise"
else
  echo "pg_threshold: PG did not rise below 1.14 V"
end
.endc
.end
