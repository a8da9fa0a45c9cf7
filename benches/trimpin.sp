serldo TRIM pins at the domain's 1.2 V logic and at VIN: ground current and output at one code

.param iload=1e-6
.param rload={1.2/iload}
.param code=15
.csparam vdd={vdd}
.csparam code={code}

* supply with a 10 us ramp, reference through its source impedance
Vin vin_src 0 PWL(0 0 10u {vdd})
Rin vin_src vin 1
Vref vref_src 0 0.6
Rref vref_src vref 50k
Vgnd vss 0 0

* TRIM0 to TRIM4 from their own sources, every pin low first (code 16)
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

.include $ROOT/cells/serldo_core.spice
.include $ROOT/cells/serldo.spice
Xdut vin vss vref vout trim0 trim1 trim2 trim3 trim4 pg serldo

* power-good into its 1 pF
Cpg pg 0 1p

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

.control
set num_threads=1
save vout i(vgnd) i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3) i(vtrim4)

* pins of the code: bits 0 to 3 as they are, bit 4 inverted
let b0 = code - 2 * floor(code / 2)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b4 = 1 - (floor(code / 16) - 2 * floor(code / 32))
let high_pins = b0 + b1 + b2 + b3 + b4
echo "trimpin: code $&code, $&high_pins pins high"

* three runs: every pin low (code 16), then the code's pins at 1.2 V and at VIN
foreach level 0 1.2 $&vdd
  setplot const
  alter vtrim0 dc = $&b0 * $level
  alter vtrim1 dc = $&b1 * $level
  alter vtrim2 dc = $&b2 * $level
  alter vtrim3 dc = $&b3 * $level
  alter vtrim4 dc = $&b4 * $level
  tran 0.1u 300u
  let ipins = -(i(vtrim0) + i(vtrim1) + i(vtrim2) + i(vtrim3) + i(vtrim4))
  meas tran ignd avg i(vgnd) from=250u to=300u
  meas tran pins avg ipins from=250u to=300u
  let vout_end = vout[length(vout) - 1]
end

* ground currents and outputs of the three runs
setplot const
let ignd_low_ua = tran1.ignd * 1e6
let ignd_1v2_ua = tran2.ignd * 1e6
let ignd_vin_ua = tran3.ignd * 1e6
let vout_low_v = tran1.vout_end
let vout_1v2_v = tran2.vout_end
let vout_vin_v = tran3.vout_end
echo "ignd_low_ua = $&ignd_low_ua"
echo "ignd_1v2_ua = $&ignd_1v2_ua"
echo "ignd_vin_ua = $&ignd_vin_ua"
echo "vout_low_v = $&vout_low_v"
echo "vout_1v2_v = $&vout_1v2_v"
echo "vout_vin_v = $&vout_vin_v"

* a pin's current: the ground current with the code's pins at 1.2 V against VIN, at the same output, and the
* pins' own current, over the pins high. Against every pin low the output moves, and the divider's current
* with it by about 1.6 nA a millivolt.
let pin_1v2_na = (abs(tran2.ignd - tran3.ignd) + abs(tran2.pins)) * 1e9 / high_pins
let pin_vin_na = abs(tran3.pins) * 1e9 / high_pins
let pin_current_na = pin_1v2_na
if pin_vin_na > pin_1v2_na
  let pin_current_na = pin_vin_na
end
echo "pin_current_na = $&pin_current_na"

* the output with the pins at 1.2 V against VIN
let vout_diff_mv = abs(vout_1v2_v - vout_vin_v) * 1e3
echo "vout_diff_mv = $&vout_diff_mv"
.endc
.end
