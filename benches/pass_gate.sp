serldo pass device gate voltage at 500 uA

* VIN at the bottom of the supply range, VOUT held, CC at a typical level
Vin vin 0 1.6
Vout vout 0 1.2
Vcc cc 0 0.3
Vgate gate 0 1.6

Xpass vin gate vout cc serldo_pass

.control
set num_threads=1
save i(vout)
dc vgate 1.6 0 -1m

* current delivered into the held VOUT
let ipass = i(vout)
let ipass_max = vecmax(ipass)

* A failed measure keeps its old value, so print nothing unless the sweep reaches 500 uA.
if ipass_max >= 500u
  meas dc gate_v when ipass=500u
else
  echo "pass_gate: the sweep never reaches 500 uA"
end
.endc
.end
