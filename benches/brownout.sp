serldo recovery from a supply dip

.param iload=1e-6
.param rload={1.2/iload}
.param vdip=1.0
.param trise=1u

* supply ramp, a 50 us dip to vdip at 150 us, recovery in trise
Vin vin_src 0 PWL(0 0 10u {vdd} 150u {vdd} 151u {vdip} 201u {vdip} {201u + trise} {vdd})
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
save vout vin
tran 0.02u 400u 0 0.05u

* write the waveforms for the datasheet
set filetype=ascii
write brownout.raw time vout vin

* peak from the start of the dip, and the time to stay within 2% again after the supply returns
meas tran v_peak max v(vout) from=150u to=400u
let outside = ((vout lt 1.176) | (vout gt 1.224)) & (time gt 201e-6)
let recover_us = (vecmax(time * outside) - 201e-6) * 1e6
if recover_us < 0
  let recover_us = 0
end
echo "brownout_peak_v = $&v_peak"
echo "recover_us = $&recover_us"
.endc
.end
