serldo trim pin level shifters alone: start-up with VOUT absent, then each pin level in turn

.param tramp=10u
.param ts={tramp + 50u}
.csparam vdd={vdd}
.csparam tramp={tramp}

* supply rises in tramp with VOUT still at 0; VOUT rises in 10 us from 30 us after it
Vin vin 0 PWL(0 0 {tramp} {vdd})
Vout vout 0 PWL(0 0 {tramp + 30u} 0 {tramp + 40u} 1.2)
Vgnd vss 0 0

* all five pins together from ts: 0 V, 0.3 V, 1.0 V, 1.2 V, VIN, 1.2 V, 0.3 V, 0 V, 60 us each, then a
* sweep up to 1.2 V and back at 10 mV/us for the trip points
Vpin pin 0 PWL(0 0 {ts + 60u} 0 {ts + 61u} 0.3 {ts + 120u} 0.3 {ts + 121u} 1.0 {ts + 180u} 1.0
+ {ts + 181u} 1.2 {ts + 240u} 1.2 {ts + 241u} {vdd} {ts + 300u} {vdd} {ts + 301u} 1.2 {ts + 360u} 1.2
+ {ts + 361u} 0.3 {ts + 420u} 0.3 {ts + 421u} 0 {ts + 480u} 0 {ts + 600u} 1.2 {ts + 720u} 0)

Xdut vin vss vout pin pin pin pin pin t0 t1 t2 t3 t4 serldo_trimin

* each output drives the divider's switch gates and the core's pin inverter, about 60 fF with wiring
Ct0 t0 0 60f
Ct1 t1 0 60f
Ct2 t2 0 60f
Ct3 t3 0 60f
Ct4 t4 0 60f

.control
set num_threads=1
save t0 pin i(vin) i(vout) i(vpin)
let t_stop = tramp + 770u
tran 0.05u $&t_stop 0 0.2u

* start-up: highest T0 while the supply rises and VOUT is absent
let t_vout = tramp + 30u
meas tran startup_t_max max v(t0) from=0 to=$&t_vout
echo "startup_t_max_v = $&startup_t_max"

* each level after the first: T0 read at the end of its phase, and the current a pin drawn from VIN, VOUT and the pin
* source, averaged over its last 10 us (positive out of the sources)
let worst_na = 0
let lowest_high = 100
let highest_low = 0
let k = 0
while k < 7
  let t_end = tramp + 50u + 60u * (k + 2) - 0.5u
  let t_start = t_end - 10u
  meas tran t_read find v(t0) at=$&t_end
  meas tran i_vin avg i(vin) from=$&t_start to=$&t_end
  meas tran i_vout avg i(vout) from=$&t_start to=$&t_end
  meas tran i_pin avg i(vpin) from=$&t_start to=$&t_end
  meas tran v_pin find v(pin) at=$&t_end
  let per_pin_na = -(i_vin + i_vout + i_pin) / 5 * 1e9
  echo "level $&v_pin V: T0 $&t_read V, $&per_pin_na nA a pin"
  if (v_pin > 0.9) & (t_read < lowest_high)
    let lowest_high = t_read
  end
  if (v_pin < 0.5) & (t_read > highest_low)
    let highest_low = t_read
  end
  if ((v_pin < 0.01) | (abs(v_pin - 1.2) < 0.01) | (v_pin > vdd - 0.01)) & (abs(per_pin_na) > worst_na)
    let worst_na = abs(per_pin_na)
  end
  let k = k + 1
end
let high_frac = lowest_high / vdd
let low_frac = highest_low / vdd
echo "high_frac = $&high_frac"
echo "low_frac = $&low_frac"
echo "pin_current_na = $&worst_na"

* trip points of the pin on the sweep
let t_sweep = tramp + 530u
let vhalf = vdd / 2
meas tran t_up when v(t0)=$&vhalf rise=1 from=$&t_sweep
meas tran t_down when v(t0)=$&vhalf fall=1 from=$&t_sweep
meas tran trip_rise_v find v(pin) at=$&t_up
meas tran trip_fall_v find v(pin) at=$&t_down
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
.endc
.end
