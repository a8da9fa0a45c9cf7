serldo loop gain, broken at the pass gate and at the divider top

.param iload=100e-6
.param rload={1.2/iload}
.param vgate=0 igate=0 vtop=0 itop=0

Vin vin 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 50k

.include $ROOT/cells/serldo_core.spice

* blocks in the order of serldo, with a probe at each break
Xbias vin 0 ib_bias ibpg serldo_bias
Vib ib_bias ib 0
* TRIM0 to TRIM4 tied to VSS at the level shifters, the middle code
Xcore vin 0 vref fb vtop out cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Xpg vin 0 vref sense ibpg pg serldo_pg
Xtrim vin 0 vout 0 0 0 0 0 t0 t1 t2 t3 t4 serldo_trimin
Cpg pg 0 1p
Vgate gate out DC 0 AC {vgate}
Igate 0 out DC 0 AC {igate}
Vtop vtop vout DC 0 AC {vtop}
Itop 0 vout DC 0 AC {itop}

* domain load
Cload vout 0 1n
Rload vout 0 {rload}

* The reference has a second, half-on operating point, so its latch is given the running state.
.nodeset v(xbias.start)=0 v(xbias.running)={vdd}

.control
set num_threads=1
* Middlebrook's double injection at each break: Tv from a series voltage, Ti from a shunt current
op
let ib_na = 1e9 * i(vib)
echo "ib_na = $&ib_na"

alterparam vgate=1
reset
ac dec 40 1 100meg
let tv = -v(out) / v(gate)
alterparam vgate=0
alterparam igate=1
reset
ac dec 40 1 100meg
let iy = -i(vgate)
let ti = (1 - iy) / iy
let tgate = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alterparam igate=0
alterparam vtop=1
reset
ac dec 40 1 100meg
let tv = -v(vout) / v(vtop)
alterparam vtop=0
alterparam itop=1
reset
ac dec 40 1 100meg
let iy = -i(vtop)
let ti = (1 - iy) / iy
let ttop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)

* write both loop gains for the datasheet, in dB and degrees
let ttop_db = db(ttop)
let ttop_deg = 180 / pi * cph(ttop)
let tgate_db = db(ac2.tgate)
let tgate_deg = 180 / pi * cph(ac2.tgate)
set filetype=ascii
write loop.raw ttop_db ttop_deg tgate_db tgate_deg

* lowest margin over both breaks and every unity crossing
let freq = real(frequency)
let pm_min = 999
let gm_min = 999
let ugf = 0
let dc_gain_db = db(ac2.tgate[0])
let k = 0
while k < 2
  if k = 0
    let t = ac2.tgate
  else
    let t = ttop
  end
  let mag = db(t)
  let ph = 180 / pi * cph(t)
  let n = 1
  while n < length(freq)
    if (mag[n-1] ge 0) & (mag[n] lt 0)
      let p = 180 + ph[n-1] + (ph[n] - ph[n-1]) * mag[n-1] / (mag[n-1] - mag[n])
      if p < pm_min
        let pm_min = p
      end
      if k = 0
        let ugf = (freq[n-1] + (freq[n] - freq[n-1]) * mag[n-1] / (mag[n-1] - mag[n])) / 1000
      end
    end
    if (mag[n-1] lt 0) & (mag[n] ge 0)
      let p = 180 + ph[n]
      if p < pm_min
        let pm_min = p
      end
    end
    if (ph[n-1] gt -180) & (ph[n] le -180)
      if -mag[n] < gm_min
        let gm_min = -mag[n]
      end
    end
    let n = n + 1
  end
  let k = k + 1
end
echo "ugf_khz = $&ugf"
echo "dc_loop_gain_db = $&dc_gain_db"

* A dead bias or an open loop has no unity crossing, so it must not print margins.
if (op1.ib_na lt 75) | (op1.ib_na gt 500)
  echo "loop: bias current outside 75 nA to 500 nA, no margins printed"
else
  if ugf eq 0
    echo "loop: no unity crossing at the pass gate, no margins printed"
  else
    echo "pm_deg = $&pm_min"
    echo "gain_margin_db = $&gm_min"
  end
end
.endc
.end
