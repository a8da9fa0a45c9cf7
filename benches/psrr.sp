serldo supply rejection at 10 kHz

.param iload=500e-6
.param rload={1.2/iload}

Vin vin_src 0 DC {vdd} AC 1
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice

* blocks in the order of serldo, with IB read through Vib
Xbias vin 0 ib_bias ibpg serldo_bias
Vib ib_bias ib 0
* TRIM0 to TRIM4 tied to VSS at the level shifters, the middle code
Xcore vin 0 vref fb vout gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Xpg vin 0 vref sense ibpg pg serldo_pg
Xtrim vin 0 vout 0 0 0 0 0 t0 t1 t2 t3 t4 serldo_trimin
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

* The reference has a second, half-on operating point, so its latch is given the running state.
.nodeset v(xbias.start)=0 v(xbias.running)={vdd}

.control
set num_threads=1
op
let vout_op = v(vout)
let ib_na = 1e9 * i(vib)
echo "vout_op_v = $&vout_op"
echo "ib_na = $&ib_na"
ac dec 20 10 10meg

* write the response for the datasheet
set filetype=ascii
write psrr.raw vdb(vout)

meas ac gain_10k find vdb(vout) at=10k
meas ac gain_1k find vdb(vout) at=1k
let psrr = -gain_10k
let psrr_1k = -gain_1k
echo "psrr_db = $&psrr"
echo "psrr_1khz_db = $&psrr_1k"
.endc
.end
