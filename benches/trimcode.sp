serldo output at every trim code, without mismatch

.param iload=100e-6
.param rload={1.2/iload}
.param tcode=80u
.param tsweep=350u
.param vhigh=1.2
.param tedge=0.1u
.csparam tcode={tcode}
.csparam tsweep={tsweep}

* supply with a 10 us ramp, reference through its source impedance
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k

* TRIM0 to TRIM4 count through codes 0 to 31 from tsweep, one code every tcode; bit 4 is inverted.
* Code 0 is set at 100 us, so that the output has fallen its 17 mV, at the load's 0.1 mV/us, by tsweep.
Vtrim0 trim0 0 PULSE(0 {vhigh} {tsweep + tcode} {tedge} {tedge} {tcode - tedge} {2 * tcode})
Vtrim1 trim1 0 PULSE(0 {vhigh} {tsweep + 2 * tcode} {tedge} {tedge} {2 * tcode - tedge} {4 * tcode})
Vtrim2 trim2 0 PULSE(0 {vhigh} {tsweep + 4 * tcode} {tedge} {tedge} {4 * tcode - tedge} {8 * tcode})
Vtrim3 trim3 0 PULSE(0 {vhigh} {tsweep + 8 * tcode} {tedge} {tedge} {8 * tcode - tedge} {16 * tcode})
Vtrim4 trim4 0 PWL(0 0 100u 0 {100u + tedge} {vhigh} {tsweep + 16 * tcode} {vhigh} {tsweep + 16 * tcode + tedge} 0)

.include $ROOT/cells/serldo_core.spice
.include $ROOT/cells/serldo.spice
Xdut vin 0 vref vout trim0 trim1 trim2 trim3 trim4 pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout
let t_stop = tsweep + 32 * tcode
tran 0.1u $&t_stop 0 0.2u

* the output at the end of each code's window
let vcode = vector(32)
let code = 0
while code < 32
  let t_read = tsweep + (code + 1) * tcode - 0.2u
  meas tran v_read find v(vout) at=$&t_read
  let vcode[code] = v_read
  echo "trimcode: code $&code: $&v_read V"
  let code = code + 1
end

* steps between neighbouring codes, and the span either side of the middle code
let steps = vector(31)
let code = 0
while code < 31
  let steps[code] = (vcode[code + 1] - vcode[code]) * 1e3
  let code = code + 1
end
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let step_mv = (vcode[31] - vcode[0]) * 1e3 / 31
let span_down_mv = (vcode[16] - vcode[0]) * 1e3
let span_up_mv = (vcode[31] - vcode[16]) * 1e3
let middle_v = vcode[16]
echo "middle_v = $&middle_v"
echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "span_down_mv = $&span_down_mv"
echo "span_up_mv = $&span_up_mv"
.endc
.end
