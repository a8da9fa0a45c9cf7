serldo overshoot clamp alone, on a rising output

.param slew=0.1
.param vstart=1.0

* supply with a 10 us ramp, the bias cell into a copy of the amplifier's IB diode
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Xbias vin 0 ib ibpg serldo_bias
XMN0A ib ib mn0_mid 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN0B mn0_mid ib 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Vpg ibpg 0 0

* output held at vstart, then a 0.3 V rise at slew in V/us from 40 us
Vout vout 0 PWL(0 0 10u {vstart} 40u {vstart} {40u + 0.3u / slew} {vstart + 0.3})

* GATE held at 1 V through a meter
Vgate gate_src 0 1.0
Vmeter gate_src gate 0

.include $ROOT/cells/serldo_clamp.spice
Vsupply vin clamp_vin 0
Xclamp clamp_vin 0 vout gate ib serldo_clamp

.control
set num_threads=1
* The probes name nets inside the clamp. Run this bench with --schematic.
save vin vout gate xclamp.d xclamp.trip i(vmeter) i(vsupply)
tran 10n 60u 0 10n

* rest: the clamp's own supply current, TRIP below VIN and the current into GATE
meas tran i_rest avg i(vsupply) from=30u to=39u
meas tran trip_rest avg v(xclamp.trip) from=30u to=39u
meas tran vin_rest avg v(vin) from=30u to=39u
meas tran gate_rest avg i(vmeter) from=30u to=39u
let rest_na = i_rest * 1e9
let trip_below_mv = (vin_rest - trip_rest) * 1e3
let gate_rest_pa = -gate_rest * 1e12
echo "rest_na = $&rest_na"
echo "trip_below_vin_mv = $&trip_below_mv"
echo "gate_rest_pa = $&gate_rest_pa"

* during the rise: TRIP's lowest value and the largest pull-up current into GATE
meas tran trip_min min v(xclamp.trip) from=40u to=60u
meas tran gate_most min i(vmeter) from=40u to=60u
let pull_ua = -gate_most * 1e6
echo "trip_min_v = $&trip_min"
echo "pull_ua = $&pull_ua"
.endc
.end
