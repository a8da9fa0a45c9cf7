serldo bias start-up
.param tramp=1e-5
.csparam tramp={tramp}

* Use Gear integration. Trapezoidal integration rings on IB during the ramp
* and can fake an early arrival.
.option method=gear

* ramp the supply through its source impedance
Vsupply supply 0 PWL(0 0 {tramp} {vdd})
Rsource supply vin 10
Cdecouple vin 0 5p

Xbias vin 0 ib ibpg serldo_bias

* load IB with the amplifier's input diode
Vib ib diode 0
XMN0A diode diode mid 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN0B mid diode 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* load IBPG with the power-good comparator's input diode
XMBPG ibpg ibpg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save i(vib) i(vsupply) v(vin)

* run 80 us past the ramp
let tstop = tramp + 80e-6
let tmax = tstop/4000
echo "bias: supply ramp $&tramp s, transient to $&tstop s"
tran $&tmax $&tstop 0 $&tmax

* read the final values
let ib = i(vib)
let points = length(time)
let index = vector(points)
let last = points - 1
let ib_final = ib[last]
let ib_na = ib_final*1e9
let isupply_na = -i(vsupply)[last]*1e9
print ib_na
print isupply_na

* reject a bias that never started
let in_window = (ib_final ge 75e-9) & (ib_final le 500e-9)
if in_window
  * find the last sample outside 10% of the final IB
  let outside = abs(ib - ib_final) gt 0.1*ib_final
  let last_outside = vecmax(outside*index)
  let settled = time[last_outside + 1]
  let start_us = (settled - tramp)*1e6
  if start_us lt 0
    let start_us = 0
  end

  * find VIN when IB first reaches 90%
  let arrived = ib ge 0.9*ib_final
  let first_arrived = vecmin(index + (1 - arrived)*points)
  let vin_at_start_v = v(vin)[first_arrived]

  print start_us
  print vin_at_start_v
else
  echo "bias: final IB of $&ib_na nA lies outside 75 nA to 500 nA, so the reference did not start and no start time is given"
end
.endc
.end
