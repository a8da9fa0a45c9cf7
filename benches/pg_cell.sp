serldo power-good comparator alone, threshold and hysteresis at its inputs
.csparam vdd={vdd}

* supply, bias copy of 80 nA from a source, REF at 0.6 V through the reference's 50 kOhm
Vin vin 0 {vdd}
Iib vin ib 80n
Vref vref_src 0 0.6
Rref vref_src ref 50k

* SENSE swept 30 mV either side of REF at 0.5 mV/us, from a divider-like 150 kOhm
Vsense sense_src 0 PWL(0 0.57 20u 0.57 140u 0.63 160u 0.63 280u 0.57)
Rsense sense_src sense 150k

Xpg vin 0 ref sense ib pg serldo_pg
Cpg pg 0 1p

.control
set num_threads=1
save pg sense ref i(vin)
let vhalf = vdd / 2
tran 0.1u 280u 0 0.1u

* trip points of SENSE against REF
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(pg)=$&vhalf rise=1 from=20u to=160u
meas tran t_fall when v(pg)=$&vhalf fall=1 from=160u
if (t_rise > 0) & (t_fall > 0)
  meas tran rise_sense find v(sense) at=$&t_rise
  meas tran fall_sense find v(sense) at=$&t_fall
  let rise_mv = (rise_sense - 0.6) * 1000
  let fall_mv = (fall_sense - 0.6) * 1000
  echo "rise_mv = $&rise_mv"
  echo "fall_mv = $&fall_mv"
else
  echo "pg_cell: PG did not switch in the sweep"
end

* supply current with PG high
meas tran isupply avg i(vin) from=150u to=160u
let isupply_na = -isupply * 1e9
echo "isupply_na = $&isupply_na"
.endc
.end
