serldo power-good supply current

.param iload=1e-6
.param rload={1.2/iload}

* supply ramp, reference through its source impedance
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice

* blocks in the order of serldo; the comparator's supply and its bias copy read through sources
Xbias vin 0 ib ibpg_bias serldo_bias
Vibpg ibpg_bias ibpg 0
* TRIM0 to TRIM4 tied to VSS at the level shifters, the middle code
Xcore vin 0 vref fb vout gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Vpgsupply vin vin_pg 0
Xpg vin_pg 0 vref sense ibpg pg serldo_pg
Xtrim vin 0 vout 0 0 0 0 0 t0 t1 t2 t3 t4 serldo_trimin

* power-good into its 1 pF
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout pg i(vibpg) i(vpgsupply)
tran 0.1u 300u

* comparator supply plus its bias copy, which is all the ground current that the monitor adds
meas tran icomparator avg i(vpgsupply) from=250u to=300u
meas tran icopy avg i(vibpg) from=250u to=300u
let pg_current_na = (icomparator + icopy) * 1e9
let pg_v = v(pg)[length(pg) - 1]
echo "pg_current_na = $&pg_current_na"
echo "pg_v = $&pg_v"
.endc
.end
