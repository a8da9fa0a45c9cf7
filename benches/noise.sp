serldo output noise

.param iload=100e-6
.param rload={1.2/iload}

* The reference's own noise is the user's and is left out, as is that of the supply and
* load. The bench's resistors are therefore noiseless (noisy=0).
Vin vin_src 0 DC {vdd}
Rin vin_src vin 1 noisy=0
Vref vref_src 0 0.6 AC 1
Rref vref_src vref 50k noisy=0

.include $ROOT/cells/serldo_core.spice

* place the blocks in the order of serldo, with IB read through Vib
Xbias vin 0 ib_bias ibpg serldo_bias
Vib ib_bias ib 0
* TRIM0 to TRIM4 tied to VSS at the level shifters, the middle code
Xcore vin 0 vref fb vout gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass vin gate vout cc serldo_pass
Xpg vin 0 vref sense ibpg pg serldo_pg
Xtrim vin 0 vout 0 0 0 0 0 t0 t1 t2 t3 t4 serldo_trimin
Cpg pg 0 1p

* load the domain
Cload vout 0 1n
Rload vout 0 {rload} noisy=0

* The reference has a second, half-on operating point, so its latch is given the running state.
.nodeset v(xbias.start)=0 v(xbias.running)={vdd}

.control
set num_threads=1

* take the operating point
op
let vout_op = v(vout)
let ib_na = 1e9 * i(vib)
echo "vout_op_v = $&vout_op"
echo "ib_na = $&ib_na"

* A latch or loop in the wrong state has noise of its own, so print no figure then.
if (vout_op lt 1.175) | (vout_op gt 1.225) | (ib_na lt 75) | (ib_na gt 500)
  echo "noise: the operating point does not regulate, no noise figures printed"
else
  * Leave the default solver here, because KLU gives wrong .noise results.
  noise v(vout) vref dec 20 10 100k

  * start every figure at -1
  * A failed step then leaves -1 behind, which the check before printing refuses.
  setplot noise1
  let density_1k = -1
  let density_10k = -1
  let total = -1

  * interpolate the density at 1 kHz and 10 kHz
  * meas refuses a noise plot, so the spectrum is interpolated on log scales instead.
  let freq = real(frequency)
  let density = onoise_spectrum
  let n = 1
  while n < length(freq)
    let slope = log(density[n] / density[n-1]) / log(freq[n] / freq[n-1])
    if (freq[n-1] le 1e3) & (freq[n] ge 1e3)
      let density_1k = density[n-1] * (1e3 / freq[n-1]) ^ slope
    end
    if (freq[n-1] le 1e4) & (freq[n] ge 1e4)
      let density_10k = density[n-1] * (1e4 / freq[n-1]) ^ slope
    end
    let n = n + 1
  end

  * read the integrated noise from 10 Hz to 100 kHz
  let total = noise2.onoise_total

  * write the spectrum for the datasheet
  set filetype=ascii
  write noise.raw onoise_spectrum

  * print the estimates
  if (density_1k le 0) | (density_10k le 0) | (total le 0)
    echo "noise: a density or the integrated noise was not measured, no noise figures printed"
  else
    let density_1k_nv = 1e9 * density_1k
    let density_10k_nv = 1e9 * density_10k
    let total_uv = 1e6 * total
    echo "density_1k_nv_est = $&density_1k_nv"
    echo "density_10k_nv_est = $&density_10k_nv"
    echo "total_uv_est = $&total_uv"
  end
end
.endc
.end
