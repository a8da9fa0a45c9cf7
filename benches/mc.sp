serldo output under mismatch, one sample a run

.param iload=100e-6
.param rload={1.2/iload}

* supply ramp, output read after settling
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

.control
set num_threads=1
save vout

* A 1 us step reads the settled output within 0.1 uV of a 0.1 us one, at a third of the time.
tran 1u 200u
let vout_mv = vout[length(vout) - 1] * 1000
echo "vout_mv = $&vout_mv"
.endc
.end
