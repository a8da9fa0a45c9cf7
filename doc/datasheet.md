# serldo datasheet

serldo is a capless low-dropout regulator for the always-on retention domain of a microcontroller on SKY130. It regulates 1.20 V from a 1.6 V to 1.95 V supply for loads of 1 uA to 500 uA, with the domain's own 1 nF as its only output capacitance, and draws 3.9 uA of its own at the typical corner. A folded-cascode amplifier with an lvt input pair drives a pfet_01v8 pass device, and the Miller capacitor returns through the amplifier's output cascode, so the start-up is soft and needs no output capacitor beyond the load's. Five TRIM pins move the divider's tap in 32 steps of about 1.06 mV, from a register in the domain itself or at VIN levels, and a power-good output (PG) tells the domain when VOUT is valid. Every figure outside the section on the trim is for the untrimmed part, with every TRIM pin low.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 V to 1.95 V |
| VSS | ground | substrate and return |
| VREF | input | 0.6 V reference, from a source of up to 50 kOhm (the impedance of every testbench). The pin draws no DC current. |
| VOUT | output | 1.20 V to the retention domain, which must hold its 1 nF on this node |
| TRIM0 to TRIM4 | input | Trim code, static CMOS inputs with no pull-up or pull-down, driven from the retention domain's 1.2 V logic or at VIN levels. All low is the untrimmed part. |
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

Every figure names its source and the run that made it. All runs were made on 2026-12-26 from the commit that last changed this datasheet's figures.

| Source | Meaning |
|---|---|
| extracted leaves | serldo_bias, serldo_core, serldo_pass, serldo_pg and serldo_trimin, each simulated from its own drawn layout, extracted by Magic with capacitance only |
| extracted macro | the whole macro `serldo`, extracted flat by Magic with capacitance only, wiring between the leaves included |
| model | the error-budget model (`python3 -m model.budget`), from open-loop ramps of the same extracted leaves |
| trim bench | the trim procedure (`python3 -m model.trim`) on the 40 seeds of `mc`, closed loop on the same extracted leaves |

| Run | Command |
|---|---|
| R1 | `signoff run signoff/serldo.toml` (SIGNOFF PASS) |
| R2 | `signoff run signoff/core.toml`, `signoff run signoff/bias.toml`, `signoff run signoff/pass.toml`, `signoff run signoff/pg.toml` and `signoff run signoff/trimin.toml` (each SIGNOFF PASS) |
| R3 | `make datasheet`, which runs `signoff sim` of `loop`, `psrr` and `noise` at the corners named in the Makefile |
| R4 | `signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tramp=1e-5 --at tmax=1e-8`, and `signoff sim signoff/serldo.toml clamp --schematic --corner tt,ss_cold,ff_hot --at slew=0.1,0.2,0.3,0.5` (both in `make review`) |
| R5 | `signoff run signoff/macro.toml` (SIGNOFF PASS) |
| R6 | `make crossings`: `signoff sim tests/cases/serldo_crossings.toml BENCH` at its six crossings, among them `pg` at 1 uA and 500 uA on the 10 us and 1 ms ramps, `brownout` in dips to 1.0 V and 1.3 V and `trimpin` at codes 0, 15 and 31 |

R1 to R4 and R6 list the leaves as leaf cells with their layouts (R3, R4 and R6 were run before the level shifters joined, on the other four leaves, except the trim plot's runs in R3 and `trimpin` in R6), so every bench simulates each leaf from its own extraction, without the macro's wiring between the leaves. R5 simulates the macro's flat extraction. signoff labels every row of R1 "met on the schematic", because that configuration is of kind models. The cells file of each run (`build/signoff/serldo/spec/BENCH/RUN/cells.spice`) shows that each leaf is Magic's extraction.

## Electrical characteristics

Min and Max are over the corners tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, resistors and MIM high) and ff_hot (1.95 V, 85 C, resistors and MIM low) and over the conditions given. Typ is the figure at tt, at its worst over the conditions where several apply.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Output voltage | no mismatch, 1 uA to 500 uA, VIN 1.6 V to 1.95 V | 1.1994 | 1.1999 | 1.2003 | V | extracted leaves | R1 |
| Output voltage | no mismatch, 5 uA, the whole macro | 1.19992 | 1.20002 | 1.20002 | V | extracted macro | R5 |
| Output sigma | mismatch, 40 seeds, 100 uA | 4.27 | 4.33 | 4.40 | mV | extracted leaves | R1 |
| Output sigma | model, 40 seeds, 100 uA | 4.22 | 4.28 | 4.35 | mV | model | R1 |
| Ground current | 1 uA load, load excluded, power-good and overshoot clamp included | | 3.99 | | uA | extracted leaves | R1 |
| Ground current | 1 uA load, every TRIM pin at 1.2 V or at VIN (code 15) | 3.34 | 3.99 | 4.92 | uA | extracted leaves | R1 |
| Start-up time to within 2% | 0 to 1.6 V in 10 us, 500 uA | 45.6 | 58.5 | 78.1 | us | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 10 us, 500 uA | 1.1994 | 1.1999 | 1.1999 | V | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 1 ms, 500 uA | 1.214 | 1.229 | 1.235 | V | extracted leaves | R1 |
| Bias current | after 10 us and 1 ms ramps | 122 | 159 | 210 | nA | extracted leaves | R1 |
| Pass device's gate voltage for 500 uA | VIN 1.6 V, VOUT 1.2 V | 0.528 | | | V | extracted leaves (serldo_pass alone, ss_cold) | R2 |
| Phase margin | 1 uA, 10 uA, 100 uA, 500 uA | 54.9 | 56.7 | 66.3 | deg | extracted leaves | R1 |
| Gain margin | 1 uA to 500 uA | 23.2 | 24.3 | 31.9 | dB | extracted leaves | R1 |
| DC loop gain | 1 uA and 500 uA, tt and ff_hot | 55.0 | 86.2 | 88.2 | dB | extracted leaves | R3 |
| Amplifier DC gain, FB to GATE | pass cell's schematic as load | 63.9 | 75.5 | 75.5 | dB | extracted leaves (serldo_core alone) | R2 |
| Load-step undershoot | 5 uA to 50 uA, 1 us edges | 34.4 | 38.2 | 41.9 | mV | extracted leaves | R1 |
| Load-step undershoot | 5 uA to 50 uA, 1 us edges, the whole macro | 34.7 | 38.6 | 42.2 | mV | extracted macro | R5 |
| Line-step peak | VIN 1.6 V to 1.95 V in 1 us | 1.209 | 1.225 | 1.227 | V | extracted leaves | R1 |
| Peak after a supply dip | VIN to 1.0 V or 1.3 V for 50 us, back in 1 us, 1 uA and 500 uA | 1.1995 | 1.2578 | 1.2679 | V | extracted leaves | R1 |
| Supply rejection | 10 kHz, 500 uA | 34.1 | 35.0 | 35.0 | dB | extracted leaves | R1 |
| Supply rejection | 1 kHz, 500 uA | 52.4 | 53.7 | 53.7 | dB | extracted leaves | R3 |

Supply rejection is least near 1 MHz, 13.9 dB at ff_hot, 14.4 dB at tt and 14.5 dB at ss_cold at 500 uA (R3, 20 points a decade), and it rises again above that. The ground current is held at tt by the specification. At a 1 uA load it is 3.34 uA at ss_cold and 4.91 uA at ff_hot (`signoff sim signoff/serldo.toml reg --corner ss_cold,ff_hot --at iload=1e-6`). The DC loop gain at ff_hot and 1 uA (55.0 dB) is under the 60 dB of the design budget, because the lvt mirror and its cascode share only 0.37 V above GATE there. The error budget below shows that the finite gain costs 0.42 mV at the output at that corner.

## Error budget

The budget is the model's, at each corner (R1). The output follows VOUT = (VREF - Vos) / beta, where Vos is the amplifier's input-referred offset and beta the divider's ratio, so every input-referred term reaches the output multiplied by 1/beta (about 2) (Operational amplifier: model for dc offset, the output offset k Vos of a circuit with an offset source). Systematic terms are signed output errors without mismatch and add linearly. Random terms are output sigmas and add in root-sum-square, as uncorrelated sources do.

| Term (mV at VOUT) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Divider ratio, beta against 0.5 | +0.048 | +0.065 | +0.038 |
| Amplifier offset at 1 uA | -0.046 | -0.035 | -0.202 |
| Finite loop gain, 1 uA to 100 uA | -0.055 | -0.046 | -0.418 |
| Load, 100 uA to 500 uA | -0.025 | -0.029 | -0.095 |
| Line, 1.6 V to 1.95 V at 100 uA | -0.003 | -0.002 | -0.036 |
| Systematic total, sum of magnitudes | 0.177 | 0.176 | 0.789 |
| Amplifier offset, random (sigma of Vos times 1/beta) | 4.179 | 4.250 | 4.118 |
| Divider mismatch, random | 0.937 | 0.906 | 0.915 |
| Output sigma, root-sum-square | 4.283 | 4.346 | 4.218 |
| Output sigma of `mc` (40 seeds) | 4.332 | 4.397 | 4.269 |
| Agreement of model and `mc` | 1.1% | 1.2% | 1.2% |

Against the specification's limits, the systematic total uses at most 0.79 mV of the 25 mV window, and three output sigmas come to 13.0 mV at most by the model (13.2 mV by `mc`) against 20 mV.

The amplifier's offset is measured by the open-loop ramp (Procedure for offset simulation of a fully differential opamp, Method 1: Open loop method). VOUT is held at 1.20 V by a source with the 100 uA load resistor on it, INP and FB are driven through 1 kOhm each by a differential ramp, and Vos is where the current of the holding source passes through zero. Each sample ramps up and then down at m = 1 mV/ms and averages the two crossings. Then sigma(Vos) = m sigma(t). The divider's tap is read with FB undriven in the same run as the sample's 1 mV/ms ramp, before the ramp starts. A coarse ramp of ±100 mV at 100 mV/ms finds the crossings, and each slower ramp spans the crossings of the one before it. Each leg of a ramp takes 1,000 time steps, and each leg of the coarse ramp 500, since that ramp only places the next span. Against 2,000 steps a leg on every ramp, the offsets of the 40 seeds and of the nominal ramps moved by at most 1.5 uV at each corner. The amplifier lags its input by about 1.2 mV at 1 mV/ms, and the lag differs slightly between the rising and the falling ramp, because GATE leaves a different rail on each. The systematic terms therefore come from ramps without mismatch at 1 mV/ms and 0.25 mV/ms, extrapolated to zero slope as V(0) = 2 V(m/4) - V(m). They then match `reg` within 0.5 mV at every corner and load that both run.

The model uses the seeds (1 to 40) of `mc` and draws the same devices in the same order, which `tests/test_model_decks.py` holds against `mc`'s decks. Seed by seed, the model's output (VREF - Vos) / beta, less the lag that the 1 mV/ms ramp leaves, follows each `mc` sample with a correlation of 0.9999 at tt and ss_cold and 1.0000 at ff_hot, and the differences have an rms of 0.045 mV to 0.069 mV (`make model-compare` on R1). The model's output sigma is 1.1% to 1.2% below `mc`'s because the root-sum-square treats the amplifier and divider terms as uncorrelated, while over these 40 seeds their sample correlation is +0.07 to +0.08. Their direct sum spreads by 4.34 mV, 4.41 mV and 4.29 mV.

As a second view, sigma(Vos) is compared with the closed-loop spread of `mc` with the divider term removed in quadrature and multiplied by 0.5:

| mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma(Vos), ramp | 2.089 | 2.125 | 2.059 |
| 0.5 sqrt(sigma(mc)^2 - divider^2) | 2.115 | 2.150 | 2.084 |

## Trim

One measurement trims the output. The divider's tap is taken from one of 32 nodes of a string of 32 equal steps between its two legs, chosen by a binary tree of switches in series with the amplifier's gate, so no switch carries DC current and their resistance adds no error. A step is 269.6 Ohm, eight 0.69 um res_high_po units in parallel, the width of the legs' own units, so the step tracks the legs over process and temperature. The code C runs from 0 to 31, and a higher code raises VOUT.

C = TRIM0 + 2 TRIM1 + 4 TRIM2 + 8 TRIM3 + 16 (1 - TRIM4)

With every TRIM pin low the code is 16, the middle node, and the part is the untrimmed one of every other section.

| Parameter (no mismatch, 100 uA) | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Mean step, code 0 to 31 | 1.063 | 1.065 | 1.061 | mV | extracted leaves | R1 |
| Smallest step, code 0 to 1 | 1.034 | 1.036 | 1.032 | mV | extracted leaves | R1 |
| Largest step, code 30 to 31 | 1.092 | 1.095 | 1.089 | mV | extracted leaves | R1 |
| Range down, code 16 to 0 | -16.78 | -16.82 | -16.75 | mV | extracted leaves | R1 |
| Range up, code 16 to 31 | +16.17 | +16.21 | +16.14 | mV | extracted leaves | R1 |

A step moves the tap by a fixed resistance, so it grows as VOUT squared, and the steps rise by 5.5% from code 0 to code 31. The output rises at every code at every corner. These figures come from `trimcode`, which counts the pins through the 32 codes at 1.2 V in one transient and holds each code for 80 us.

### TRIM pins

Each pin drives a level shifter to VIN, a cross-coupled PMOS pair pulled down by the pin and by the pin's inverse from an inverter on VOUT. Whichever side is low holds its PMOS off, so a pin draws no static current at 0 V, at 1.2 V or at VIN, and a register in the retention domain can drive the pins directly. While VIN rises with VOUT still absent, a keeper holds every shifter in its pin-low state, so the middle code is selected through the start-up.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Input high | VIN 1.6 V to 1.95 V | 1.0 | | VIN | V | extracted leaves (serldo_trimin alone) | R2 |
| Input low | VIN 1.6 V to 1.95 V | 0 | | 0.3 | V | extracted leaves (serldo_trimin alone) | R2 |
| Rising trip point | pins swept at 10 mV/us, no mismatch, VIN 1.6 V to 1.95 V | 0.704 | 0.727 | 0.792 | V | extracted leaves (serldo_trimin alone) | R2 |
| Falling trip point | as above | 0.359 | 0.417 | 0.446 | V | extracted leaves (serldo_trimin alone) | R2 |
| Rising trip point, mean plus 3 sigma | 40 seeds, ss_cold at 1.6 V and 1.95 V | | | 0.810 | V | extracted leaves (serldo_trimin alone) | R2 |
| Falling trip point, mean less 3 sigma | as above | 0.341 | | | V | extracted leaves (serldo_trimin alone) | R2 |
| Supply current a pin | pin at 0 V, 1.2 V or VIN, from VIN, VOUT and the pin | 0.007 | 0.008 | 0.019 | nA | extracted leaves (serldo_trimin alone) | R2 |
| Ground current a high pin in the regulator | 1 uA, codes 0, 15 and 31, pins at 1.2 V against VIN | | | 0.001 | nA | extracted leaves | R1 |
| VOUT with the pins at 1.2 V less at VIN | 1 uA, codes 0, 15 and 31 | | | 0.000001 | mV | extracted leaves | R1 |

The typical column is tt at 1.8 V, and the ss_cold rows at 1.95 V come from a corner of the shifters' own configuration. A pin held between 0.3 V and 1.0 V is not a valid level, and a pin at 0.3 V draws up to 5.4 nA from VIN at ff_hot through its pull-down (`trimin_cell` on the schematic). Across the six crossings of R6 the current a high pin stayed at 0.001 nA or less and the output moved by 0.000002 mV or less between the two pin levels.

### Procedure

1. Hold the part at 27 C with VIN at 1.8 V, a 100 uA load and every TRIM pin low.
2. Measure VOUT.
3. Take C = 16 + round((1.20 V - VOUT) / 1.06 mV), with halves rounded up, and clamp C to 0 to 31.
4. Set the pins to C by the equation above, with TRIM4 as the complement of C's bit 4.

The `trim` bench runs this procedure on each of the 40 seeds of `mc` at every corner. It measures the seed at 27 C and 1.8 V on the corner's process, sets the code, and measures it again at the corner's own temperature and supply.

| Parameter (40 seeds, 100 uA) | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Untrimmed sigma at 27 C and 1.8 V | 4.33 | 4.38 | 4.30 | mV | trim bench | R1 |
| Codes set | 10 to 25 | 9 to 25 | 10 to 25 | | trim bench | R1 |
| Seeds at an end of the range | 0 | 0 | 0 | | trim bench | R1 |
| Trimmed sigma | 0.308 | 0.341 | 0.338 | mV | trim bench | R1 |
| Trimmed sigma, predicted | 0.307 | 0.345 | 0.347 | mV | model | R1 |
| Trimmed mean | 1200.00 | 1199.93 | 1199.70 | mV | trim bench | R1 |
| Largest trimmed error from 1.20 V | 0.54 | 0.65 | 1.09 | mV | trim bench | R1 |

The trimmed 3 sigma is 1.02 mV at most, against 3 mV, and the largest error of any seed, 1.09 mV at ff_hot, is held to 3 mV by a row of its own, because a common shift (a current into GATE, for example) moves every seed alike and leaves the sigma unchanged. At ff_hot the largest error includes the 0.30 mV by which the mean moves between the trim's 27 C and 1.8 V and the corner's 85 C and 1.95 V, a shift that no single trim can take out. Each trim bench run took 3.4 to 6.0 minutes with four ngspice processes (R1, with the other benches running beside it).

The model predicts the trimmed sigma from four terms, in root-sum-square. Rounding leaves a uniform error over one step. The trim's own units add their mismatch over the steps that a seed moves, from the kit's mismatch coefficients of res_high_po. The procedure's 1.06 mV differs from the true mean step, which the model reads from the divider's tap at codes 0 and 31. Each seed's output drifts between 27 C and 1.8 V and the corner's own conditions, which the model finds by ramping the 40 seeds again at 27 C and 1.8 V. At tt the two conditions are the same and the drift is zero.

| Term (sigma at VOUT, mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rounding, step / sqrt(12) | 0.307 | 0.308 | 0.306 |
| Trim units' mismatch | 0.012 | 0.012 | 0.012 |
| Procedure's step against the mean step | 0.012 | 0.032 | 0.007 |
| Drift between trim and use | 0 | 0.152 | 0.162 |
| Trimmed sigma, model | 0.307 | 0.345 | 0.347 |
| Trimmed sigma, trim bench | 0.308 | 0.341 | 0.338 |

The model is 0% to 3% above the bench in this run. It was 22% above it at ss_cold with the draws before the overshoot clamp joined the core, because those 40 seeds had their rounding residuals and drifts anticorrelated (-0.32), a draw that independent terms give about once in 70. The model's drift term is also 25% to 30% above the bench's, so the prediction errs high (`doc/failures/model-trimmed-sigma-high.md`). The divider's tap is read with FB undriven and the amplifier near balance, and the input pair's gate current through the divider moves that read by a few parts in 10^5 from one build of the deck to the next, so the divider terms and the mean step moved by up to 0.08 mV and 0.003 mV when the level shifters joined the decks.

## Power-good

PG goes high when VOUT rises past about 1.07 V and low when it falls past about 1.04 V. A comparator with hysteresis watches SENSE, the divider's node one unit above the trim string (0.569 of VOUT whatever the trim code), against VREF. Its input pair is nfet_01v8_lvt on an NMOS tail fed by a half copy of the bias current, so it works with its sources near 0.2 V from VIN of about 0.9 V up, which a slow supply ramp needs, since VOUT then passes the threshold in dropout at VIN near 1.08 V. Cross-coupled loads give the hysteresis, and a three-inverter buffer on VIN drives PG. From a discharged start, PG is held low until the pair's own current flows, so it cannot come up high while the bias starts.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Rising threshold, VOUT | held output swept up at 1 mV/us | 1.0702 | 1.0734 | 1.0751 | V | extracted leaves | R1 |
| Falling threshold, VOUT | held output swept down at 1 mV/us | 1.0353 | 1.0368 | 1.0402 | V | extracted leaves | R1 |
| Hysteresis | | 30.0 | 36.7 | 39.7 | mV | extracted leaves | R1 |
| Rising threshold, mean less and plus 3 sigma | mismatch, the 40 seeds of `mc` | 1.0593 | | 1.0869 | V | extracted leaves | R1 |
| Rising threshold sigma | mismatch, 40 seeds | 3.59 | 3.77 | 3.99 | mV | extracted leaves | R1 |
| PG high after VOUT passes the rising threshold | 10 us and 1 ms supply ramps, 1 uA and 500 uA | 1.6 | 3.6 | 4.6 | us | extracted leaves | R1 |
| PG low after a fall of VOUT | 1.2 V to 50 mV below the falling threshold in 1 us, from the start of the fall | 2.8 | 3.3 | 4.0 | us | extracted leaves | R1 |
| PG low in a supply dip to 1.0 V | after VOUT passes the falling threshold, 1 uA and 500 uA | 1.4 | 2.8 | 3.9 | us | extracted leaves | R1 |
| Highest PG before VOUT reaches 1.04 V | from a discharged start, VIN from 0.9 V up, 10 us and 1 ms ramps | | | 0.00008 | VIN | extracted leaves | R1 |
| Move of the amplifier's input at a PG edge | VREF less FB, doubled to the output | 0.44 | 0.46 | 0.57 | mV | extracted leaves | R1 |
| Supply current of the monitor | 1 uA load, its bias copy included | 146 | 193 | 264 | nA | extracted leaves | R1 (tt), `signoff sim signoff/serldo.toml pg_supply --corner ss_cold,ff_hot` |

The thresholds do not move with the trim code, because SENSE is taken above the trim string. At VIN below 0.9 V PG is not specified. In every start-up run from a discharged start, PG stayed under 0.2 VIN from VIN of 0.40 V up and under 0.12 V at any VIN until VOUT reached 1.04 V (R1), so a domain that reads PG at VIN of 0.4 V or more sees it low. After VIN falls to 0 V in about 1 us, charge left on the monitor's hold node can let PG go high on the next supply ramp before VOUT is valid, so a domain must not rely on PG during that ramp. On the 10 us ramp VOUT rises fast, and PG goes high with VOUT at 1.11 V to 1.12 V, after its delay. At the six crossings of process, supply, temperature and passives every power-good figure above stayed within its row (R6): rising threshold 1.070 V to 1.076 V, PG high within 4.0 us, low within 3.5 us after the fall and within 3.1 us in the dip.

The kick row doubles the spike on the amplifier's input, which the loop's bandwidth of tens of kHz filters, so it bounds the move of VOUT from above. It comes from the leaves' own extraction and leaves out the macro's wiring, where VREF's row runs beside SENSE's for most of its length (16 fF, R5).

## Output noise

The output noise is an estimate from `.noise` on the regulating operating point, with the reference's and the load's own noise left out (R3). The kit's res_high_po was checked once in `.noise` and gives exactly sqrt(4kTR) of thermal noise, with no flicker noise.

| Corner | Load | Density at 1 kHz (nV/rtHz) | Density at 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 1 uA | 817 | 755 | 140 |
| tt | 500 uA | 816 | 633 | 148 |
| ss_cold | 1 uA | 755 | 668 | 124 |
| ss_cold | 500 uA | 753 | 563 | 133 |
| ff_hot | 1 uA | 879 | 828 | 158 |
| ff_hot | 500 uA | 878 | 706 | 167 |

The amplifier runs at tens of nA a branch, so its thermal noise dominates above 1 kHz, and flicker noise dominates below it. The divider adds about 100 nV/rtHz. At 500 uA the noise extends past 100 kHz toward 1 MHz, so a wider band gives more.

## Supply dips

A dip of VIN below dropout drives GATE to its floor, and when VIN returns the pass device is hard on, so VOUT would follow VIN up. An overshoot clamp in the core watches the rise of VOUT through a 0.30 pF capacitor and pulls GATE to VIN while VOUT rises faster than about 0.2 V/us. VOUT then rises near that rate until the loop takes over. The clamp draws no current beyond its rest current of 60 nA at tt, and at rest it puts about 1 pA into GATE. The soft start and every small-signal row stay below its trip rate.

| Parameter | Conditions | tt | ss_cold | ff_hot | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Peak, dip to 1.0 V | 50 us, back in 1 us, 1 uA | 1.2012 | 1.2003 | 1.2080 | V | extracted leaves | R1 |
| Peak, dip to 1.0 V | 500 uA | 1.1999 | 1.1999 | 1.1995 | V | extracted leaves | R1 |
| Peak, dip to 1.3 V | 1 uA | 1.2170 | 1.2138 | 1.2224 | V | extracted leaves | R1 |
| Peak, dip to 1.3 V | 500 uA | 1.2578 | 1.2679 | 1.2644 | V | extracted leaves | R1 |
| Clamp's rest current | | 59.7 | 42.2 | 86.7 | nA | schematic | R4 |
| Clamp's current into GATE at rest | | 0.80 | 0.59 | 1.67 | pA | schematic | R4 |
| Rise of VOUT that trips the clamp | 0.3 V step at a constant rate | 0.2 | 0.2 | 0.3 | V/us | schematic | R4 |

In a dip to 1.0 V the output falls with VIN, to 0.45 V at ss_cold and 500 uA, where the pass device cannot carry the load at VIN = 1.0 V. After the return it is back within 2% of 1.20 V 19 us to 32 us later at 1 uA and 18 us to 49 us later at 500 uA (R1, `brownout`). At 500 uA the clamp trips as VOUT starts to climb, so the output dips once more while the loop brings GATE back down from VIN, and the recovery takes 5 us to 9 us longer than without the clamp (11 us to 43 us on the schematic). In a dip to 1.3 V the output stays near 1.20 V, the clamp does not trip, and the peak is that of a line step. At the six crossings the peak was 1.279 V at most, in a dip to 1.3 V at 500 uA at ss_cold with resistors and MIM low, and 1.268 V at most in a dip to 1.0 V (R6). Without the clamp, a dip to 1.0 V overshot to 1.387 V at tt, 1.326 V at ss_cold and 1.408 V at ff_hot at 1 uA (`doc/attempts/brownout.md`). The rows cover dips of 50 us, and shorter dips were not simulated.

## Behaviour that no row binds

- **Inrush at start-up.** When the output hold releases on the 10 us ramp, GATE falls from VIN and VOUT steps up before the soft start takes over. The supply's peak current is then 2.25 mA at tt, 1.53 mA at ss_cold and 1.92 mA at ff_hot (R4, 10 ns time step), against the 500 uA load. The rest of the start-up is a soft ramp with no overshoot.

## Layout

serldo is delivered as a drawn macro of 309.1 um by 141.7 um (43,785 um2) with its LEF view (`lef/serldo.lef`, CLASS BLOCK), which `layout/serldo.py` writes, as its first line says. It uses li1 to met4, and its wells are tied inside. Every routing layer over the macro is blocked in the LEF except at the pins.

| Pin | Layer | Edge | LEF use and direction |
|---|---|---|---|
| VIN | met3, 3 um wide | top, the whole width | POWER, INOUT |
| VSS | met3, 1.6 um wide | bottom, under the monitor, the bias and the core | GROUND, INOUT |
| VREF | met4, 0.4 um wide | top, above the core | ANALOG, INPUT |
| VOUT | met3, 64.6 um wide | bottom, under the pass cell | POWER, INOUT |
| TRIM0 to TRIM4 | met4, 0.4 um wide at a pitch of 7.2 um to 7.4 um, from x = 103.7 um to 133.3 um | top, above the level shifters | SIGNAL, INPUT |
| PG | met4, 0.4 um wide | top, above the monitor at the left | SIGNAL, OUTPUT |

The divider senses VOUT at the pass device's drain by its own wire, so a drop along the domain's supply wiring beyond the VOUT pin is not regulated out. Bring the domain's VOUT wiring to the pin on a wide strap.

![serldo macro](img/serldo.png)

## Plots

All plots come from `make datasheet` (R3, with the `mc` and `model` runs at tt, the `trim` runs at the three corners the `pg` runs at 500 uA and the `brownout` runs in dips to 1.0 V that it makes), drawn by `tools/datasheet_plots.py`. The layout pictures are drawn by `make layout-png`.

![Start-up](img/startup.png)

![Load step](img/load_step.png)

![Loop gain](img/loop_gain.png)

![Supply rejection](img/psrr.png)

![Mismatch](img/mismatch.png)

![Trim](img/trim.png)

![Power-good](img/power_good.png)

![Supply dip](img/brownout.png)

![Output noise](img/noise.png)

![serldo_core layout](img/serldo_core.png)
