serldo power-good thresholds, start-up and supply dip

.param iload=500e-6
.param rload={1.2/iload}
.param tramp=10u
.csparam tramp={tramp}
.param vdip=1.0
.csparam vdd={vdd}

* run settings, changed between the three runs by alterparam
.param tr=10u tdip=1 rhold=1 sweep=1 step=0 vstep=1.0

* supply: a ramp in tr, then a 50 us dip to vdip at tdip with 1 us edges
Vin vin_src 0 PWL(0 0 {tr} {vdd} {tdip} {vdd} {tdip + 1u} {vdip} {tdip + 51u} {vdip} {tdip + 52u} {vdd})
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

* output held through 1 Ohm for the sweeps, released with rhold=1e12
* sweep: 1.0 V, up at 1 mV/us to 1.12 V, 1.2 V, down at 1 mV/us to 1.0 V
* step: 1.2 V, then down to vstep in 1 us at 60 us
Vsweep hold_a 0 PWL(0 0 20u {1.0*sweep} 60u {1.0*sweep} 180u {1.12*sweep} 190u {1.2*sweep}
+ 220u {1.2*sweep} 230u {1.12*sweep} 350u {1.0*sweep})
Vstep hold_src hold_a PWL(0 0 20u {1.2*step} 60u {1.2*step} 61u {vstep*step})
Rhold hold_src vout {rhold}

.control
set num_threads=1
save vout vin pg vref xdut.fb
let vhalf = vdd / 2

* sweep with the output held: levels, thresholds and the kick of PG's edges
tran 0.1u 350u 0 0.1u
meas tran pg_at_1v0 find v(pg) at=55u
meas tran pg_at_1v2 find v(pg) at=215u
let pg_valid = (pg_at_1v2 - pg_at_1v0) / vdd
echo "pg_at_1v0_v = $&pg_at_1v0"
echo "pg_at_1v2_v = $&pg_at_1v2"
echo "pg_valid = $&pg_valid"

let t_rise = -1
let t_fall = -1
meas tran t_rise when v(pg)=$&vhalf rise=1 from=60u to=190u
meas tran t_fall when v(pg)=$&vhalf fall=1 from=220u to=350u
if (t_rise > 0) & (t_fall > 0)
  meas tran vrise find v(vout) at=$&t_rise
  meas tran vfall find v(vout) at=$&t_fall
  let hysteresis = (vrise - vfall) * 1000
  set rise_v = "$&vrise"
  echo "rise_v = $&vrise"
  set fall_v = "$&vfall"
  echo "fall_v = $&vfall"
  echo "hysteresis_mv = $&hysteresis"

  * kick of the rising edge on the amplifier's input, VREF - FB, against its straight trend
  * from 1 us before to 4 us after the edge; doubled, it bounds the move of VOUT in regulation,
  * since the loop's bandwidth of tens of kHz filters the spike
  let before = t_rise - 1u
  let after = t_rise + 4u
  let difference = v(vref) - v(xdut.fb)
  meas tran d_before find difference at=$&before
  meas tran d_after find difference at=$&after
  let trend = d_before + (d_after - d_before) * (time - before) / (after - before)
  let window = (time ge before) & (time le after)
  let kick_mv = 2000 * vecmax(abs(difference - trend) * window)
  echo "kick_mv = $&kick_mv"
else
  echo "pg: PG did not switch in the sweep, so no threshold is given"
end

* output held at 1.2 V, then 50 mV below the falling threshold in 1 us
if t_fall > 0
  let below = vfall - 0.05
  alterparam sweep=0
  alterparam step=1
  alterparam vstep=$&below
  reset
  tran 0.05u 80u 0 0.05u
  let t_low = -1
  meas tran t_low when v(pg)=$&vhalf fall=1 from=60u
  if t_low > 0
    let fall_us = (t_low - 60u) * 1e6
    echo "fall_us = $&fall_us"
  else
    echo "pg: PG stayed high with VOUT 50 mV below the falling threshold"
  end
end

* start-up on a ramp in tramp, then a dip to vdip, with the output free
let dip_at = tramp + 150u
let stop = dip_at + 100u
set dip_at = "$&dip_at"
alterparam rhold=1e12
alterparam sweep=0
alterparam step=0
alterparam tr=$&tramp
alterparam tdip=$&dip_at
reset
tran 0.1u $&stop 0 0.1u

* write the waveforms for the datasheet
set filetype=ascii
write pg_startup.raw time vout vin pg

* highest PG, as a fraction of VIN, from VIN = 0.9 V until VOUT reaches 1.04 V
let vin_floor = (v(vin) ge 0.9) & (v(vout) lt 1.04) & (time lt $dip_at)
let glitch = vecmax(v(pg) / (v(vin) + 1e-3) * vin_floor)
echo "glitch_frac = $&glitch"

* PG's rise after VOUT passes the rising threshold
let pg_frac = v(pg) / (v(vin) + 1e-3)
if $?rise_v
  let t_out = -1
  let t_pg = -1
  meas tran t_out when v(vout)=$rise_v rise=1
  meas tran t_pg when pg_frac=0.5 rise=1
  if (t_out > 0) & (t_pg > 0)
    let rise_delay_us = (t_pg - t_out) * 1e6
    echo "rise_delay_us = $&rise_delay_us"
  end
end

* PG's fall in the dip, after VOUT passes the falling threshold
if $?fall_v
  let t_out_dip = -1
  let t_pg_dip = -1
  meas tran t_out_dip when v(vout)=$fall_v fall=1 from=$dip_at
  meas tran t_pg_dip when pg_frac=0.5 fall=1 from=$dip_at
  if (t_out_dip > 0) & (t_pg_dip > 0)
    let dip_fall_us = (t_pg_dip - t_out_dip) * 1e6
    echo "dip_fall_us = $&dip_fall_us"
  else
    echo "pg: no fall of VOUT below its threshold, or of PG, in the dip"
  end
end
.endc
.end
