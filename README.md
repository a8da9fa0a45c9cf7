# serldo

serldo is a capless low-dropout regulator for the always-on retention domain of a microcontroller on SKY130. It delivers 1.20 V at 1 uA to 500 uA from a 1.6 V to 1.95 V supply, into the domain's own 1 nF, from -20 C to 85 C. The regulator draws 3.8 uA of its own at a 1 uA load at the typical corner. A 0.6 V reference arrives through a 50 kOhm source impedance, and a resistive divider of ratio 0.5 closes the loop.

The loop is two-stage. A folded-cascode amplifier with a pfet_01v8_lvt input pair drives the gate of a pfet_01v8 pass device. The Miller capacitor Cc returns through the amplifier's output-side NMOS cascode (current-buffer compensation), so the start-up is soft and a fall of VOUT pulls the gate down at once. A series RC from the gate to VIN damps the inner loop that Cc and the cascode form with the pass device, and lets the gate follow supply steps.

```
  VIN ────┬────────────────────┬──────────────────────────┬──────────
          │                    │                          │
   ┌──────┴──────┐  IB   ┌─────┴────────┐    GATE   ┌─────┴────────┐
   │ serldo_bias ├──────►│  serldo_ea   ├──────────►│ serldo_pass  │
   │ beta mult.  │       │ folded casc. │           │ pfet_01v8    │
   │ + start-up  │       │ lvt PMOS in  │◄──────────┤ Cc, snubber  │
   └─────────────┘       └──┬────────┬──┘    CC     └──────┬───────┘
                           INP      INN=FB                 VOUT ──► domain
                            │        │                      │      (1 nF + load)
  VREF ──[50 kOhm]──────────┘   ┌────┴────────┐             │
                                │ serldo_div  │◄─── VTOP ───┘
                                │ 2 x 300 kOhm│
                                └─────────────┘
  serldo_core = serldo_ea + serldo_div
```

## Results

Every figure below is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, resistors and MIM high) and ff_hot (1.95 V, 85 C, resistors and MIM low), from the transistor schematic with estimated wire loads. None is from an extracted layout yet, and none from the model. Each comes from `make check` (which runs `signoff run signoff/serldo.toml`) on 2026-12-25, on the commit that last changed this table. That run ends SIGNOFF OPEN, because the items in `signoff/pending` are not built.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_tt | 1.175 V to 1.225 V | 1.1999 V | tt, 1.8 V, 100 uA | schematic |
| vout | 1.175 V to 1.225 V | 1.1994 V | ff_hot, 1.6 V, 500 uA | schematic (the specification asks for the extracted core) |
| ignd | at most 6 uA | 3.76 uA | tt, 1 uA | schematic |
| startup_settle | at most 100 us | 71.0 us | ss_cold | schematic |
| startup_peak | at most 1.32 V | 1.1999 V | tt | schematic |
| bias_start | at most 20 us | 0 us | every corner, 10 us and 1 ms ramps | schematic |
| pm | at least 45 deg | 55.6 deg | ff_hot, 1 uA | schematic (the specification asks for the extracted core) |
| undershoot | at most 150 mV | 40.8 mV | ff_hot | schematic |
| vout_sigma_tt | at most 6.666 mV | 4.07 mV | tt, 40 seeds | schematic |
| vout_sigma_ss_cold | at most 6.666 mV | 4.19 mV | ss_cold, 40 seeds | schematic |
| vout_sigma_ff_hot | at most 6.666 mV | 3.96 mV | ff_hot, 40 seeds | schematic |
| model_sigma_* and model agreement | at most 6.666 mV, within 25% | not measured | | the model is not built |
| psrr (stretch) | at least 30 dB | 34.3 dB | ss_cold, 500 uA, 10 kHz | schematic |
| bias_current (own row) | 75 nA to 500 nA | 122 nA to 209 nA | ss_cold, ff_hot | schematic |
| startup_peak_slow (own row) | at most 1.32 V | 1.235 V | ff_hot, 1 ms ramp | schematic |
| line_peak (own row) | at most 1.32 V | 1.217 V | ff_hot, 500 uA, 1.6 V to 1.95 V in 1 us | schematic |
| gain_margin (own row) | at least 10 dB | 23.8 dB | ff_hot, 1 uA | schematic |

`make crossings` runs the same benches outside CI at six crossings of process, supply, temperature and passives (ss hot, ff cold, ff hot at 1.6 V, ss cold with resistors and MIM low, ff hot with them high, tt with them high). On 2026-12-25 every row was met there, with VOUT from 1.1992 V to 1.2003 V, phase margin 55.1 deg or more, start-up within 67.4 us, a slow-ramp peak of 1.246 V at most, a line-step peak of 1.220 V at most and an undershoot of 44.3 mV at most.

The model, the drawn core and three of the four planted faults are not built yet. A supply dip below dropout with a recovery in 1 us still overshoots to 1.396 V at light load (`brownout`, no row). These are listed in `signoff/pending`, and CI prints that list.

## Set-up

The project needs `signoff`, the sign-off command installed on the project's machines, together with ngspice, Python 3 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

Run the sign-off of the regulator (the main job):

```
make signoff
```

Run the tests, which build the gm/ID tables, run the unit tests and the sign-off of every configuration, and print the open items:

```
make check
```

`.ci/run` installs what these use and runs `make check`.

## Cells

Each block is one hand-written ngspice subcircuit under `cells/`, with the reason for each size beside the device.

| Cell | Ports | Contents |
|---|---|---|
| `serldo_bias` | VIN VSS IB | Weak-inversion beta multiplier on res_high_po with lvt PMOS mirrors and a start-up latch. IB sources 158 nA at tt. |
| `serldo_ea` | VIN VSS INP INN OUT CC IB | Folded cascode with a pfet_01v8_lvt pair, stacked NMOS sinks, NMOS cascodes and a PMOS cascode mirror. CC is the source of the output-side cascode. OUT is held at VIN until the amplifier's own bias flows. |
| `serldo_pass` | VIN GATE VOUT CC | pfet_01v8 pass device (W = 160 um, L = 0.18 um), Cc (8.7 pF, cap_mim_m3_1) from VOUT to CC, and a 200 kOhm res_high_po with 2 pF of cap_mim_m3_1 in series from GATE to VIN. |
| `serldo_div` | VTOP FB VSS | res_high_po divider, eight 37.5 kOhm units a leg and a dummy at each end. |
| `serldo_core` | VIN VSS INP FB VTOP OUT CC IB | Amplifier and divider, with INN on FB. |
| `serldo` | VIN VSS VREF VOUT | Bias, core and pass device, with VTOP on VOUT. |

The devices were sized from the gm/ID tables that `make gmid` writes to `build/gmid/` (nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, L from 0.15 um to 20 um).

## Testbenches

The testbenches are plain ngspice decks under `benches/`. signoff adds the models, corner, temperature and cells. You can run one at one corner while you work:

```
signoff sim signoff/serldo.toml startup --corner tt
```

| Bench | Measures |
|---|---|
| `reg` | VOUT and ground current at the end of a transient, at a given supply and load, with V(GATE), the tail's VSD and the saturation margins of the output sink and cascode |
| `startup` | Settling within 2% and the peak of VOUT after a 0 to 1.6 V ramp in `tramp` (10 us, and 1 ms for the slow row) at 500 uA |
| `bias` | Bias current after 10 us and 1 ms supply ramps, loaded by the amplifier's input diode |
| `loop` | Loop gain by double injection, broken at the pass gate and at the divider top, with the lowest phase and gain margins over both |
| `step` | Undershoot for a 5 uA to 50 uA load step with 1 us edges |
| `mc` | VOUT of one mismatch sample a run, 40 seeds a corner |
| `psrr` | Supply rejection at 10 kHz and 500 uA |
| `line` | VOUT excursions for supply steps between 1.6 V and 1.95 V with 1 us edges |
| `brownout` | Diagnostic dip of the supply to `vdip` for 50 us and its recovery in `trise` |
| `startup_late_bias` | Diagnostic start-up with an ideal current in place of the bias, arriving at `tlate` |

`make review` repeats the runs recorded in `doc/design_review.rst`, and `make crossings` runs the benches at the corner crossings (`tests/cases/serldo_crossings.toml`), outside CI. Design failures met on the way are in `doc/failures/`, and attempts at rows that are still unmet are in `doc/attempts/`.
