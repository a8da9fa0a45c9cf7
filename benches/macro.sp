serldo macro regulation at one supply and load

.param iload=100e-6
.param rload={1.2/iload}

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

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout i(vgnd)
tran 0.1u 300u

* settled output and ground current, from the macro's ports only
let vout_final = vout[length(vout)-1]
meas tran ignd_avg avg i(vgnd) from=250u to=300u
let ignd_final = ignd_avg * 1e6
echo "vout_v = $&vout_final"
if ignd_avg > 0
  echo "ignd_ua = $&ignd_final"
else
  echo "macro: no ground current over the averaging window"
end
.endc
.end
