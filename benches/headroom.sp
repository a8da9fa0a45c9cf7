serldo amplifier headroom at one supply and load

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
* These probes name nets and devices inside the amplifier, which the extracted core
* flattens and renumbers. Run this bench with --schematic.
save vout vin xdut.gate xdut.xcore.xea.tail xdut.cc xdut.xcore.xea.ms1a_mid
+ @m.xdut.xcore.xea.xmip1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xea.xms1aa.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xea.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1u 300u

* settled output
let last = length(vout)-1
let vout_final = vout[last]
echo "vout_v = $&vout_final"

* headroom of the amplifier
let gate_v = v(xdut.gate)[last]
let tail_vsd = vin[last] - v(xdut.xcore.xea.tail)[last]
let pair_id = @m.xdut.xcore.xea.xmip1.msky130_fd_pr__pfet_01v8_lvt[id]
let sink_vdsat = @m.xdut.xcore.xea.xms1aa.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xdut.xcore.xea.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_na = 2e9 * abs(pair_id[last])
let sink_margin = v(xdut.cc)[last] - v(xdut.xcore.xea.ms1a_mid)[last] - sink_vdsat[last]
let cascode_margin = gate_v - v(xdut.cc)[last] - cascode_vdsat[last]
echo "gate_v = $&gate_v"
echo "tail_vsd_v = $&tail_vsd"
echo "pair_inp_na = $&pair_na"
echo "sink_margin_v = $&sink_margin"
echo "cascode_margin_v = $&cascode_margin"
.endc
.end
