# serldo datasheet

serldo is a capless low-dropout regulator for the always-on retention domain of a microcontroller on SKY130. It regulates 1.20 V from a 1.6 V to 1.95 V supply for loads of 1 uA to 500 uA, with the domain's own 1 nF as its only output capacitance, and draws 3.9 uA of its own at the typical corner. A folded-cascode amplifier with an lvt input pair drives a pfet_01v8 pass device, and the Miller capacitor returns through the amplifier's output cascode, so the start-up is soft and needs no output capacitor beyond the load's. Five TRIM pins move the divider's tap in 32 steps of about 1.06 mV, and a power-good output (PG) tells the domain when VOUT is valid. Every figure outside the section on the trim is for the untrimmed part, with every TRIM pin low.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 V to 1.95 V |
| VSS | ground | substrate and return |
| VREF | input | 0.6 V reference, from a source of up to 50 kOhm (the impedance of every testbench). The pin draws no DC current. |
| VOUT | output | 1.20 V to the retention domain, which must hold its 1 nF on this node |
| TRIM0 to TRIM4 | input | Trim code, static CMOS inputs at VIN levels with no pull-up or pull-down. Tie each pin to VIN or VSS. All low is the untrimmed part. |
| PG | output | Power-good, push-pull at VIN levels, high while VOUT is valid. Every testbench loads it with 1 pF. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VIN | 1.6 | 1.8 | 1.95 | V |
| Temperature | -20 | 27 | 85 | C |
| Load current | 1 | | 500 | uA |
| Output capacitance (the domain's own) | | 1 | | nF |
| Reference, VREF | | 0.6 | | V |

## Sources of the figures

Every figure names its source and the run that made it. All runs were made on 2026-12-25 from the commit that last changed this datasheet's figures.

| Source | Meaning |
|---|---|
| extracted leaves | serldo_bias, serldo_core, serldo_pass and serldo_pg, each simulated from its own drawn layout, extracted by Magic with capacitance only |
| extracted macro | the whole macro `serldo`, extracted flat by Magic with capacitance only, wiring between the leaves included |
| model | the error-budget model (`python3 -m model.budget`), from open-loop ramps of the same extracted leaves |
| trim bench | the trim procedure (`python3 -m model.trim`) on the 40 seeds of `mc`, closed loop on the same extracted leaves |

| Run | Command |
|---|---|
| R1 | `signoff run signoff/serldo.toml` (SIGNOFF PASS) |
| R2 | `signoff run signoff/core.toml`, `signoff run signoff/bias.toml`, `signoff run signoff/pass.toml` and `signoff run signoff/pg.toml` (each SIGNOFF PASS) |
| R3 | `make datasheet`, which runs `signoff sim` of `loop`, `psrr` and `noise` at the corners named in the Makefile |
| R4 | `signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tramp=1e-5 --at tmax=1e-8`, and `signoff sim signoff/serldo.toml brownout --at iload=1e-6,5e-4` (both in `make review`) |
| R5 | `signoff run signoff/macro.toml` (SIGNOFF PASS) |
| R6 | `signoff sim tests/cases/serldo_crossings.toml pg` at the six crossings of `make crossings`, 1 uA and 500 uA, 10 us and 1 ms ramps |

R1 to R4 and R6 list the four leaves as leaf cells with their layouts, so every bench simulates each leaf from its own extraction, without the macro's wiring between the leaves. R5 simulates the macro's flat extraction. signoff labels every row of R1 "met on the schematic", because that configuration is of kind models. The cells file of each run (`build/signoff/serldo/spec/BENCH/RUN/cells.spice`) shows that each leaf is Magic's extraction.

## Electrical characteristics

Min and Max are over the corners tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, resistors and MIM high) and ff_hot (1.95 V, 85 C, resistors and MIM low) and over the conditions given. Typ is the figure at tt, at its worst over the conditions where several apply.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Output voltage | no mismatch, 1 uA to 500 uA, VIN 1.6 V to 1.95 V | 1.1994 | 1.1999 | 1.2003 | V | extracted leaves | R1 |
| Output voltage | no mismatch, 100 uA, the whole macro | 1.19961 | 1.19995 | 1.19995 | V | extracted macro | R5 |
| Output sigma | mismatch, 40 seeds, 100 uA | 3.71 | 3.78 | 3.84 | mV | extracted leaves | R1 |
| Output sigma | model, 40 seeds, 100 uA | 3.93 | 4.00 | 4.06 | mV | model | R1 |
| Ground current | 1 uA load, load excluded, power-good included | | 3.93 | | uA | extracted leaves | R1 |
| Start-up time to within 2% | 0 to 1.6 V in 10 us, 500 uA | 45.7 | 58.5 | 78.1 | us | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 10 us, 500 uA | 1.1994 | 1.1999 | 1.1999 | V | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 1 ms, 500 uA | 1.214 | 1.229 | 1.235 | V | extracted leaves | R1 |
| Bias current | after 10 us and 1 ms ramps | 122 | 159 | 210 | nA | extracted leaves | R1 |
| Pass device's gate voltage for 500 uA | VIN 1.6 V, VOUT 1.2 V | 0.528 | | | V | extracted leaves (serldo_pass alone, ss_cold) | R2 |
| Phase margin | 1 uA, 10 uA, 100 uA, 500 uA | 55.0 | 56.8 | 66.4 | deg | extracted leaves | R1 |
| Gain margin | 1 uA to 500 uA | 23.2 | 24.3 | 32.9 | dB | extracted leaves | R1 |
| DC loop gain | 1 uA and 500 uA, tt and ff_hot | 55.0 | 86.2 | 88.2 | dB | extracted leaves | R3 |
| Amplifier DC gain, FB to GATE | pass cell's schematic as load | 63.9 | 75.5 | 75.5 | dB | extracted leaves (serldo_core alone) | R2 |
| Load-step undershoot | 5 uA to 50 uA, 1 us edges | 34.3 | 38.1 | 41.7 | mV | extracted leaves | R1 |
| Line-step peak | VIN 1.6 V to 1.95 V in 1 us | 1.209 | 1.224 | 1.226 | V | extracted leaves | R1 |
| Supply rejection | 10 kHz, 500 uA | 34.2 | 35.1 | 35.1 | dB | extracted leaves | R1 |
| Supply rejection | 1 kHz, 500 uA | 52.5 | 53.8 | 53.8 | dB | extracted leaves | R3 |

Supply rejection is least near 1 MHz, 14.1 dB at ff_hot, 14.6 dB at tt and 14.7 dB at ss_cold at 500 uA (R3, 20 points a decade), and it rises again above that. The ground current is held at tt by the specification. At a 1 uA load it is 3.30 uA at ss_cold and 4.82 uA at ff_hot (`signoff sim signoff/serldo.toml reg --corner ss_cold,ff_hot --at iload=1e-6`). The DC loop gain at ff_hot and 1 uA (55.0 dB) is under the 60 dB of the design budget, because the lvt mirror and its cascode share only 0.37 V above GATE there. The error budget below shows that the finite gain costs 0.42 mV at the output at that corner.

## Error budget

The budget is the model's, at each corner (R1). The output follows VOUT = (VREF - Vos) / beta, where Vos is the amplifier's input-referred offset and beta the divider's ratio, so every input-referred term reaches the output multiplied by 1/beta (about 2) (Operational amplifier: model for dc offset, the output offset k Vos of a circuit with an offset source). Systematic terms are signed output errors without mismatch and add linearly. Random terms are output sigmas and add in root-sum-square, as uncorrelated sources do.

| Term (mV at VOUT) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Divider ratio, beta against 0.5 | +0.067 | +0.108 | +0.031 |
| Amplifier offset at 1 uA | -0.044 | -0.031 | -0.200 |
| Finite loop gain, 1 uA to 100 uA | -0.055 | -0.047 | -0.417 |
| Load, 100 uA to 500 uA | -0.024 | -0.029 | -0.096 |
| Line, 1.6 V to 1.95 V at 100 uA | -0.002 | -0.002 | -0.035 |
| Systematic total, sum of magnitudes | 0.193 | 0.217 | 0.779 |
| Amplifier offset, random (sigma of Vos times 1/beta) | 3.903 | 3.967 | 3.837 |
| Divider mismatch, random | 0.863 | 0.856 | 0.851 |
| Output sigma, root-sum-square | 3.998 | 4.058 | 3.930 |
| Output sigma of `mc` (40 seeds) | 3.776 | 3.842 | 3.705 |
| Agreement of model and `mc` | 5.9% | 5.6% | 6.1% |

Against the specification's limits, the systematic total uses at most 0.78 mV of the 25 mV window, and three output sigmas come to 12.2 mV at most by the model (11.5 mV by `mc`) against 20 mV.

The amplifier's offset is measured by the open-loop ramp (Procedure for offset simulation of a fully differential opamp, Method 1: Open loop method). VOUT is held at 1.20 V by a source with the 100 uA load resistor on it, INP and FB are driven through 1 kOhm each by a differential ramp, and Vos is where the current of the holding source passes through zero. Each sample ramps up and then down at m = 1 mV/ms and averages the two crossings. Then sigma(Vos) = m sigma(t). The divider's tap is read first in the same sample, with FB undriven. A coarse ramp of ±100 mV at 100 mV/ms finds the crossings, and each slower ramp spans the crossings of the one before it. The amplifier lags its input by about 1.2 mV at 1 mV/ms, and the lag differs slightly between the rising and the falling ramp, because GATE leaves a different rail on each. The systematic terms therefore come from ramps without mismatch at 1 mV/ms and 0.25 mV/ms, extrapolated to zero slope as V(0) = 2 V(m/4) - V(m). They then match `reg` within 0.5 mV at every corner and load that both run.

The model uses the seeds (1 to 40) of `mc` and draws the same devices in the same order, which `tests/test_model_decks.py` holds against `mc`'s decks. Seed by seed, the model's output (VREF - Vos) / beta, less the lag that the 1 mV/ms ramp leaves, follows each `mc` sample with a correlation of 0.9999 at tt, 0.9998 at ss_cold and 1.0000 at ff_hot, and the differences have an rms of 0.04 mV to 0.08 mV (`make model-compare` on R1). The model's output sigma is 5.6% to 6.1% above `mc`'s because the root-sum-square treats the amplifier and divider terms as uncorrelated, while over these 40 seeds their sample correlation is -0.22 to -0.24. Their direct sum spreads by 3.79 mV, 3.87 mV and 3.72 mV.

As a second view, sigma(Vos) is compared with the closed-loop spread of `mc` with the divider term removed in quadrature and multiplied by 0.5:

| mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma(Vos), ramp | 1.952 | 1.983 | 1.918 |
| 0.5 sqrt(sigma(mc)^2 - divider^2) | 1.838 | 1.873 | 1.803 |

## Trim

One measurement trims the output. The divider's tap is taken from one of 32 nodes of a string of 32 equal steps between its two legs, chosen by a binary tree of switches in series with the amplifier's gate, so no switch carries DC current and their resistance adds no error. A step is 269.6 Ohm, eight 0.69 um res_high_po units in parallel, the width of the legs' own units, so the step tracks the legs over process and temperature. The code C runs from 0 to 31, and a higher code raises VOUT.

C = TRIM0 + 2 TRIM1 + 4 TRIM2 + 8 TRIM3 + 16 (1 - TRIM4)

With every TRIM pin low the code is 16, the middle node, and the part is the untrimmed one of every other section.

| Parameter (no mismatch, 100 uA) | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Mean step, code 0 to 31 | 1.063 | 1.065 | 1.061 | mV | extracted leaves | R1 |
| Smallest step, code 0 to 1 | 1.035 | 1.037 | 1.033 | mV | extracted leaves | R1 |
| Largest step, code 30 to 31 | 1.092 | 1.094 | 1.089 | mV | extracted leaves | R1 |
| Range down, code 16 to 0 | -16.78 | -16.82 | -16.75 | mV | extracted leaves | R1 |
| Range up, code 16 to 31 | +16.17 | +16.21 | +16.14 | mV | extracted leaves | R1 |

A step moves the tap by a fixed resistance, so it grows as VOUT squared, and the steps rise by 5.5% from code 0 to code 31. The output rises at every code at every corner.

### Procedure

1. Hold the part at 27 C with VIN at 1.8 V, a 100 uA load and every TRIM pin low.
2. Measure VOUT.
3. Take C = 16 + round((1.20 V - VOUT) / 1.06 mV), with halves rounded up, and clamp C to 0 to 31.
4. Set the pins to C by the equation above, with TRIM4 as the complement of C's bit 4.

The `trim` bench runs this procedure on each of the 40 seeds of `mc` at every corner. It measures the seed at 27 C and 1.8 V on the corner's process, sets the code, and measures it again at the corner's own temperature and supply.

| Parameter (40 seeds, 100 uA) | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Untrimmed sigma at 27 C and 1.8 V | 3.78 | 3.83 | 3.73 | mV | trim bench | R1 |
| Codes set | 8 to 22 | 8 to 22 | 8 to 22 | | trim bench | R1 |
| Seeds at an end of the range | 0 | 0 | 0 | | trim bench | R1 |
| Trimmed sigma | 0.287 | 0.280 | 0.313 | mV | trim bench | R1 |
| Trimmed sigma, predicted | 0.306 | 0.341 | 0.331 | mV | model | R1 |
| Trimmed mean | 1200.02 | 1199.97 | 1199.67 | mV | trim bench | R1 |
| Largest trimmed error from 1.20 V | 0.50 | 0.52 | 0.93 | mV | trim bench | R1 |

The trimmed 3 sigma is 0.94 mV at most, against 3 mV. At ff_hot the largest error includes the 0.33 mV by which the mean moves between the trim's 27 C and 1.8 V and the corner's 85 C and 1.95 V, a shift that no single trim can take out. Each trim bench run took 9 to 12 minutes with four ngspice processes (R1, with the other benches running beside it).

The model predicts the trimmed sigma from four terms, in root-sum-square. Rounding leaves a uniform error over one step. The trim's own units add their mismatch over the steps that a seed moves, from the kit's mismatch coefficients of res_high_po. The procedure's 1.06 mV differs from the true mean step, which the model reads from the divider's tap at codes 0 and 31. Each seed's output drifts between 27 C and 1.8 V and the corner's own conditions, which the model finds by ramping the 40 seeds again at 27 C and 1.8 V. At tt the two conditions are the same and the drift is zero.

| Term (sigma at VOUT, mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rounding, step / sqrt(12) | 0.306 | 0.308 | 0.306 |
| Trim units' mismatch | 0.012 | 0.012 | 0.012 |
| Procedure's step against the mean step | 0.002 | 0.020 | 0.005 |
| Drift between trim and use | 0 | 0.146 | 0.124 |
| Trimmed sigma, model | 0.306 | 0.341 | 0.331 |
| Trimmed sigma, trim bench | 0.287 | 0.280 | 0.313 |

The model is 7% to 22% above the bench. Most of the prediction is the rounding term, which assumes residuals spread evenly over a step, and the sample sigma of 40 such residuals scatters by about 7%.

## Power-good

PG goes high when VOUT rises past about 1.07 V and low when it falls past about 1.04 V. A comparator with hysteresis watches SENSE, the divider's node one unit above the trim string (0.569 of VOUT whatever the trim code), against VREF. Its input pair is nfet_01v8_lvt on an NMOS tail fed by a half copy of the bias current, so it works with its sources near 0.2 V from VIN of about 0.9 V up, which a slow supply ramp needs, since VOUT then passes the threshold in dropout at VIN near 1.08 V. Cross-coupled loads give the hysteresis, and a three-inverter buffer on VIN drives PG. PG is held low until the pair's own current flows, so it cannot come up high while the bias starts.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Rising threshold, VOUT | held output swept up at 1 mV/us | 1.0702 | 1.0734 | 1.0751 | V | extracted leaves | R1 |
| Falling threshold, VOUT | held output swept down at 1 mV/us | 1.0353 | 1.0368 | 1.0402 | V | extracted leaves | R1 |
| Hysteresis | | 30.0 | 36.7 | 39.7 | mV | extracted leaves | R1 |
| Rising threshold, mean less and plus 3 sigma | mismatch, the 40 seeds of `mc` | 1.0589 | | 1.0901 | V | extracted leaves | R1 |
| Rising threshold sigma | mismatch, 40 seeds | 3.99 | 4.41 | 4.75 | mV | extracted leaves | R1 |
| PG high after VOUT passes the rising threshold | 10 us and 1 ms supply ramps, 1 uA and 500 uA | 1.6 | 3.6 | 4.6 | us | extracted leaves | R1 |
| PG low after a fall of VOUT | 1.2 V to 50 mV below the falling threshold in 1 us, from the start of the fall | 2.8 | 3.3 | 4.0 | us | extracted leaves | R1 |
| PG low in a supply dip to 1.0 V | after VOUT passes the falling threshold, 1 uA and 500 uA | 1.4 | 2.7 | 3.9 | us | extracted leaves | R1 |
| Highest PG before VOUT reaches 1.04 V | VIN from 0.9 V up, 10 us and 1 ms ramps | | | 0.00008 | VIN | extracted leaves | R1 |
| Move of the amplifier's input at a PG edge | VREF less FB, doubled to the output | 0.44 | 0.46 | 0.57 | mV | extracted leaves | R1 |
| Supply current of the monitor | 1 uA load, its bias copy included | 146 | 193 | 264 | nA | extracted leaves | R1 (tt), `signoff sim signoff/serldo.toml pg_supply --corner ss_cold,ff_hot` |

The thresholds do not move with the trim code, because SENSE is taken above the trim string. At VIN below 0.9 V PG is not specified. In every start-up run PG stayed under 0.2 VIN from VIN of 0.40 V up and under 0.12 V at any VIN until VOUT reached 1.04 V (R1), so a domain that reads PG at VIN of 0.4 V or more sees it low. On the 10 us ramp VOUT rises fast, and PG goes high with VOUT at 1.11 V to 1.12 V, after its delay. At the six crossings of process, supply, temperature and passives every power-good figure above stayed within its row (R6): rising threshold 1.070 V to 1.076 V, PG high within 4.1 us, low within 3.6 us after the fall and within 3.2 us in the dip.

The kick row doubles the spike on the amplifier's input, which the loop's bandwidth of tens of kHz filters, so it bounds the move of VOUT from above. It comes from the leaves' own extraction and leaves out the macro's wiring, where VREF's row runs beside SENSE's for most of its length (16 fF, R5).

## Output noise

The output noise is an estimate from `.noise` on the regulating operating point, with the reference's and the load's own noise left out (R3). The kit's res_high_po was checked once in `.noise` and gives exactly sqrt(4kTR) of thermal noise, with no flicker noise.

| Corner | Load | Density at 1 kHz (nV/rtHz) | Density at 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 1 uA | 817 | 755 | 140 |
| tt | 500 uA | 816 | 633 | 149 |
| ss_cold | 1 uA | 755 | 668 | 124 |
| ss_cold | 500 uA | 753 | 563 | 133 |
| ff_hot | 1 uA | 879 | 827 | 159 |
| ff_hot | 500 uA | 878 | 706 | 167 |

The amplifier runs at tens of nA a branch, so its thermal noise dominates above 1 kHz, and flicker noise dominates below it. The divider adds about 100 nV/rtHz. At 500 uA the noise extends past 100 kHz toward 1 MHz, so a wider band gives more.

## Behaviour that no row binds

- **Inrush at start-up.** When the output hold releases on the 10 us ramp, GATE falls from VIN and VOUT steps up before the soft start takes over. The supply's peak current is then 2.30 mA at tt, 1.56 mA at ss_cold and 1.94 mA at ff_hot (R4, 10 ns time step), against the 500 uA load. The rest of the start-up is a soft ramp with no overshoot.
- **Recovery from a supply dip.** A dip of VIN to 1.0 V for 50 us, recovered in 1 us, overshoots to 1.387 V at tt, 1.326 V at ss_cold and 1.408 V at ff_hot at 1 uA, and to 1.297 V at most at 500 uA (R4). At 1 uA the output is back within 2% of 1.20 V 56 us to 86 us after the supply returns. The overshoot is above the 1.32 V that start-up must respect. In dropout the loop drives GATE to its floor, and when VIN returns the pass device stays hard on until the loop catches up. A recovery at the start-up ramp's rate (0.16 V/us) peaked at 1.320 V at tt on the schematic, before the core was drawn (`doc/attempts/brownout.md`).

## Layout

serldo is delivered as a drawn macro of 309.1 um by 141.7 um (43,785 um2) with its LEF view (`lef/serldo.lef`, CLASS BLOCK). It uses li1 to met4, and its wells are tied inside. Every routing layer over the macro is blocked in the LEF except at the pins.

| Pin | Layer | Edge | LEF use and direction |
|---|---|---|---|
| VIN | met3, 3 um wide | top, the whole width | POWER, INOUT |
| VSS | met3, 1.6 um wide | bottom, under the monitor, the bias and the core | GROUND, INOUT |
| VREF | met4, 0.4 um wide | top, above the core | ANALOG, INPUT |
| VOUT | met3, 64.6 um wide | bottom, under the pass cell | POWER, INOUT |
| TRIM0 to TRIM4 | met4, 0.4 um wide at a 4 um pitch | top, above the core's trim block | SIGNAL, INPUT |
| PG | met4, 0.4 um wide | top, above the monitor at the left | SIGNAL, OUTPUT |

The divider senses VOUT at the pass device's drain by its own wire, so a drop along the domain's supply wiring beyond the VOUT pin is not regulated out. Bring the domain's VOUT wiring to the pin on a wide strap.

![serldo macro](img/serldo.png)

## Plots

All plots come from `make datasheet` (R3, with the `mc` and `model` runs at tt, the `trim` runs at the three corners and the `pg` runs at 500 uA that it makes), drawn by `tools/datasheet_plots.py`. The layout pictures are drawn by `make layout-png`.

![Start-up](img/startup.png)

![Load step](img/load_step.png)

![Loop gain](img/loop_gain.png)

![Supply rejection](img/psrr.png)

![Mismatch](img/mismatch.png)

![Trim](img/trim.png)

![Power-good](img/power_good.png)

![Output noise](img/noise.png)

![serldo_core layout](img/serldo_core.png)
