# serldo datasheet

serldo is a capless low-dropout regulator for the always-on retention domain of a microcontroller on SKY130. It regulates 1.20 V from a 1.6 V to 1.95 V supply for loads of 1 uA to 500 uA, with the domain's own 1 nF as its only output capacitance, and draws 3.8 uA of its own at the typical corner. A folded-cascode amplifier with an lvt input pair drives a pfet_01v8 pass device, and the Miller capacitor returns through the amplifier's output cascode, so the start-up is soft and needs no output capacitor beyond the load's. No trim is applied, so every figure below is untrimmed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.6 V to 1.95 V |
| VSS | ground | substrate and return |
| VREF | input | 0.6 V reference, from a source of up to 50 kOhm (the impedance of every testbench). The pin draws no DC current. |
| VOUT | output | 1.20 V to the retention domain, which must hold its 1 nF on this node |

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
| extracted leaves | serldo_bias, serldo_core and serldo_pass, each simulated from its own drawn layout, extracted by Magic with capacitance only |
| extracted macro | the whole macro `serldo`, extracted flat by Magic with capacitance only, wiring between the leaves included |
| model | the error-budget model (`python3 -m model.budget`), from open-loop ramps of the same extracted leaves |

| Run | Command |
|---|---|
| R1 | `signoff run signoff/serldo.toml` (SIGNOFF PASS) |
| R2 | `signoff run signoff/core.toml`, `signoff run signoff/bias.toml` and `signoff run signoff/pass.toml` (each SIGNOFF PASS) |
| R3 | `make datasheet`, which runs `signoff sim` of `loop`, `psrr` and `noise` at the corners named in the Makefile |
| R4 | `signoff sim signoff/serldo.toml startup --corner tt,ss_cold,ff_hot --at vdd=1.6 --at tramp=1e-5 --at tmax=1e-8`, and `signoff sim signoff/serldo.toml brownout --at iload=1e-6,5e-4` (both in `make review`) |
| R5 | `signoff run signoff/macro.toml` (SIGNOFF PASS) |

R1 to R4 list the three leaves as leaf cells with their layouts, so every bench simulates each leaf from its own extraction, without the macro's wiring between the leaves. R5 simulates the macro's flat extraction. signoff labels every row of R1 "met on the schematic", because that configuration is of kind models. The cells file of each run (`build/signoff/serldo/spec/BENCH/RUN/cells.spice`) shows that each leaf is Magic's extraction.

## Electrical characteristics

Min and Max are over the corners tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, resistors and MIM high) and ff_hot (1.95 V, 85 C, resistors and MIM low) and over the conditions given. Typ is the figure at tt, at its worst over the conditions where several apply.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Output voltage | no mismatch, 1 uA to 500 uA, VIN 1.6 V to 1.95 V | 1.1994 | 1.1999 | 1.2003 | V | extracted leaves | R1 |
| Output voltage | no mismatch, 100 uA, the whole macro | 1.1996 | 1.1999 | 1.1999 | V | extracted macro | R5 |
| Output sigma | mismatch, 40 seeds, 100 uA | 3.48 | 3.54 | 3.60 | mV | extracted leaves | R1 |
| Output sigma | model, 40 seeds, 100 uA | 3.44 | 3.48 | 3.55 | mV | model | R1 |
| Ground current | 1 uA load, load excluded | | 3.77 | | uA | extracted leaves | R1 |
| Start-up time to within 2% | 0 to 1.6 V in 10 us, 500 uA | 45.9 | 58.7 | 78.3 | us | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 10 us, 500 uA | 1.1994 | 1.1999 | 1.1999 | V | extracted leaves | R1 |
| Start-up peak | 0 to 1.6 V in 1 ms, 500 uA | 1.214 | 1.229 | 1.235 | V | extracted leaves | R1 |
| Bias current | after 10 us and 1 ms ramps | 122 | 159 | 210 | nA | extracted leaves | R1 |
| Pass device's gate voltage for 500 uA | VIN 1.6 V, VOUT 1.2 V | 0.528 | | | V | extracted leaves (serldo_pass alone, ss_cold) | R2 |
| Phase margin | 1 uA, 10 uA, 100 uA, 500 uA | 55.4 | 57.2 | 66.4 | deg | extracted leaves | R1 |
| Gain margin | 1 uA to 500 uA | 24.1 | 26.2 | 33.2 | dB | extracted leaves | R1 |
| DC loop gain | 1 uA and 500 uA, tt and ff_hot | 55.2 | 86.2 | 88.2 | dB | extracted leaves | R3 |
| Amplifier DC gain, FB to GATE | pass cell's schematic as load | 63.9 | 75.5 | 75.5 | dB | extracted leaves (serldo_core alone) | R2 |
| Load-step undershoot | 5 uA to 50 uA, 1 us edges | 34.1 | 37.9 | 41.4 | mV | extracted leaves | R1 |
| Line-step peak | VIN 1.6 V to 1.95 V in 1 us | 1.209 | 1.224 | 1.226 | V | extracted leaves | R1 |
| Supply rejection | 10 kHz, 500 uA | 33.9 | 34.7 | 34.7 | dB | extracted leaves | R1 |
| Supply rejection | 1 kHz, 500 uA | 52.1 | 53.4 | 53.4 | dB | extracted leaves | R3 |

Supply rejection is least near 1 MHz, 14.1 dB at ff_hot, 14.6 dB at tt and 14.7 dB at ss_cold at 500 uA (R3, 20 points a decade), and it rises again above that. The ground current is held at tt by the specification. At a 1 uA load it is 3.18 uA at ss_cold and 4.59 uA at ff_hot (`signoff sim signoff/serldo.toml reg --corner ss_cold,ff_hot --at iload=1e-6`). The DC loop gain at ff_hot and 1 uA (55.2 dB) is under the 60 dB of the design budget, because the lvt mirror and its cascode share only 0.37 V above GATE there. The error budget below shows that the finite gain costs 0.41 mV at the output at that corner.

## Error budget

The budget is the model's, at each corner (R1). The output follows VOUT = (VREF - Vos) / beta, where Vos is the amplifier's input-referred offset and beta the divider's ratio, so every input-referred term reaches the output multiplied by 1/beta (about 2) (Operational amplifier: model for dc offset, the output offset k Vos of a circuit with an offset source). Systematic terms are signed output errors without mismatch and add linearly. Random terms are output sigmas and add in root-sum-square, as uncorrelated sources do.

| Term (mV at VOUT) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Divider ratio, beta against 0.5 | -0.005 | +0.098 | -0.002 |
| Amplifier offset at 1 uA | -0.045 | -0.031 | -0.205 |
| Finite loop gain, 1 uA to 100 uA | -0.055 | -0.047 | -0.413 |
| Load, 100 uA to 500 uA | -0.024 | -0.029 | -0.096 |
| Line, 1.6 V to 1.95 V at 100 uA | -0.003 | -0.002 | -0.035 |
| Systematic total, sum of magnitudes | 0.131 | 0.208 | 0.750 |
| Amplifier offset, random (sigma of Vos times 1/beta) | 3.402 | 3.468 | 3.358 |
| Divider mismatch, random | 0.727 | 0.741 | 0.725 |
| Output sigma, root-sum-square | 3.479 | 3.547 | 3.436 |
| Output sigma of `mc` (40 seeds) | 3.537 | 3.603 | 3.483 |
| Agreement of model and `mc` | 1.6% | 1.6% | 1.4% |

Against the specification's limits, the systematic total uses at most 0.75 mV of the 25 mV window, and three output sigmas come to 10.6 mV at most by the model (10.8 mV by `mc`) against 20 mV.

The amplifier's offset is measured by the open-loop ramp (Procedure for offset simulation of a fully differential opamp, Method 1: Open loop method). VOUT is held at 1.20 V by a source with the 100 uA load resistor on it, INP and FB are driven through 1 kOhm each by a differential ramp, and Vos is where the current of the holding source passes through zero. Each sample ramps up and then down at m = 1 mV/ms and averages the two crossings. Then sigma(Vos) = m sigma(t). The divider's tap is read first in the same sample, with FB undriven. A coarse ramp of ±100 mV at 100 mV/ms finds the crossings, and each slower ramp spans the crossings of the one before it. The amplifier lags its input by about 1.2 mV at 1 mV/ms, and the lag differs slightly between the rising and the falling ramp, because GATE leaves a different rail on each. The systematic terms therefore come from ramps without mismatch at 1 mV/ms and 0.25 mV/ms, extrapolated to zero slope as V(0) = 2 V(m/4) - V(m). They then match `reg` within 0.5 mV at every corner and load that both run.

The model uses the seeds (1 to 40) of `mc` and draws the same devices in the same order, which `tests/test_model_decks.py` holds against `mc`'s decks. Seed by seed, the model's output (VREF - Vos) / beta, less the lag that the 1 mV/ms ramp leaves, follows each `mc` sample with a correlation of 0.9999 at tt and ff_hot and 0.9998 at ss_cold, and the differences have an rms of 0.05 mV to 0.07 mV (`make model-compare` on R1). The model's output sigma is 1.4% to 1.6% below `mc`'s because the root-sum-square treats the amplifier and divider terms as uncorrelated, while over these 40 seeds their sample correlation is +0.10 to +0.11. Their direct sum spreads by 3.55 mV, 3.63 mV and 3.51 mV.

As a second view, sigma(Vos) is compared with the closed-loop spread of `mc` with the divider term removed in quadrature and multiplied by 0.5:

| mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma(Vos), ramp | 1.701 | 1.734 | 1.679 |
| 0.5 sqrt(sigma(mc)^2 - divider^2) | 1.731 | 1.763 | 1.704 |

## Output noise

The output noise is an estimate from `.noise` on the regulating operating point, with the reference's and the load's own noise left out (R3). The kit's res_high_po was checked once in `.noise` and gives exactly sqrt(4kTR) of thermal noise, with no flicker noise.

| Corner | Load | Density at 1 kHz (nV/rtHz) | Density at 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uV rms) |
|---|---|---|---|---|
| tt | 1 uA | 817 | 751 | 140 |
| tt | 500 uA | 815 | 632 | 148 |
| ss_cold | 1 uA | 755 | 664 | 124 |
| ss_cold | 500 uA | 753 | 561 | 132 |
| ff_hot | 1 uA | 878 | 824 | 158 |
| ff_hot | 500 uA | 878 | 705 | 167 |

The amplifier runs at tens of nA a branch, so its thermal noise dominates above 1 kHz, and flicker noise dominates below it. The divider adds about 100 nV/rtHz. At 500 uA the noise extends past 100 kHz toward 1 MHz, so a wider band gives more.

## Behaviour that no row binds

- **Inrush at start-up.** When the output hold releases on the 10 us ramp, GATE falls from VIN and VOUT steps up before the soft start takes over. The supply's peak current is then 2.30 mA at tt, 1.56 mA at ss_cold and 1.93 mA at ff_hot (R4, 10 ns time step), against the 500 uA load. The rest of the start-up is a soft ramp with no overshoot.
- **Recovery from a supply dip.** A dip of VIN to 1.0 V for 50 us, recovered in 1 us, overshoots to 1.387 V at tt, 1.326 V at ss_cold and 1.407 V at ff_hot at 1 uA, and to 1.296 V at most at 500 uA (R4). At 1 uA the output is back within 2% of 1.20 V 55 us to 85 us after the supply returns. The overshoot is above the 1.32 V that start-up must respect. In dropout the loop drives GATE to its floor, and when VIN returns the pass device stays hard on until the loop catches up. A recovery at the start-up ramp's rate (0.16 V/us) peaked at 1.320 V at tt on the schematic, before the core was drawn (`doc/attempts/brownout.md`).

## Layout

serldo is delivered as a drawn macro of 201.1 um by 138.1 um (27,766 um2) with its LEF view (`lef/serldo.lef`, CLASS BLOCK). It uses li1 to met4, and its wells are tied inside. Every routing layer over the macro is blocked in the LEF except at the pins.

| Pin | Layer | Edge | LEF use |
|---|---|---|---|
| VIN | met3, 3 um wide | top, the whole width | POWER |
| VSS | met3, 1.6 um wide | bottom, under the bias and the core | GROUND |
| VREF | met4, 0.4 um wide | top, above the core | ANALOG |
| VOUT | met3, 64.6 um wide | bottom, under the pass cell | POWER |

The divider senses VOUT at the pass device's drain by its own wire, so a drop along the domain's supply wiring beyond the VOUT pin is not regulated out. Bring the domain's VOUT wiring to the pin on a wide strap.

![serldo macro](img/serldo.png)

## Plots

All plots come from `make datasheet` (R3 and the `mc` and `model` runs at tt that it makes), drawn by `tools/datasheet_plots.py`. The layout pictures are drawn by `make layout-png`.

![Start-up](img/startup.png)

![Load step](img/load_step.png)

![Loop gain](img/loop_gain.png)

![Supply rejection](img/psrr.png)

![Mismatch](img/mismatch.png)

![Output noise](img/noise.png)

![serldo_core layout](img/serldo_core.png)
