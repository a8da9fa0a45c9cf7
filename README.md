# serldo

serldo is a capless low-dropout regulator for the always-on retention domain of a microcontroller on SKY130. It delivers 1.20 V at 1 uA to 500 uA from a 1.6 V to 1.95 V supply, into the domain's own 1 nF, from -20 C to 85 C. The regulator draws 4.0 uA of its own at a 1 uA load at the typical corner, its power-good monitor included. Five TRIM pins move the divider's tap by 32 steps of about 1.06 mV, so that one measurement at 27 C and 1.8 V trims the output. They take the retention domain's own 1.2 V logic or VIN levels, with no static current. A PG output tells the domain when VOUT is valid. It is delivered as a drawn macro of 309 um by 142 um with a LEF view. A 0.6 V reference arrives through a 50 kOhm source impedance, and a resistive divider of ratio 0.5 closes the loop.

The loop is two-stage. A folded-cascode amplifier with a pfet_01v8_lvt input pair drives the gate of a pfet_01v8 pass device. The Miller capacitor Cc returns through the amplifier's output-side NMOS cascode (current-buffer compensation), so the start-up is soft and a fall of VOUT pulls the gate down at once. A series RC from the gate to VIN damps the inner loop that Cc and the cascode form with the pass device, and lets the gate follow supply steps. An overshoot clamp pulls the gate to VIN whenever VOUT rises faster than about 0.2 V/us, as it does when the supply returns from a dip below dropout, and keeps VOUT under 1.27 V there.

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
  TRIM0..4 ──►┌──────────────┐  │ 2 x 300 kOhm│
  (1.2 V or   │serldo_trimin ├─►│ + trim      │
   VIN logic) │level shifters│  └─────────────┘
              └──────────────┘
  serldo_core = serldo_ea + serldo_div + serldo_clamp (overshoot clamp, VTOP to GATE)
```

## Results

Every figure below is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.6 V, -20 C, resistors and MIM high) and ff_hot (1.95 V, 85 C, resistors and MIM low). Every leaf (serldo_bias, serldo_core, serldo_pass, serldo_pg and serldo_trimin) is simulated from its own drawn layout, extracted by Magic with capacitance only, which the source "extracted leaves" below means. The model rows come from the error-budget model, which ramps the same extracted leaves. The figures come from `make check` on 2026-12-26, on the commit that last changed this table: `signoff run signoff/serldo.toml` for the regulator's rows, and the configuration named in the source for the others. Every configuration ends SIGNOFF PASS. The datasheet (`doc/datasheet.md`) gives least, typical and greatest figures, the error budget term by term at each corner, the output noise and the plots.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| function_tt | 1.175 V to 1.225 V | 1.1999 V | tt, 1.8 V, 100 uA | extracted leaves |
| vout | 1.175 V to 1.225 V | 1.1994 V | ff_hot, 1.6 V, 500 uA | extracted leaves |
| ignd | at most 6 uA | 3.99 uA | tt, 1 uA | extracted leaves |
| startup_settle | at most 100 us | 78.1 us | ss_cold | extracted leaves |
| startup_peak | at most 1.32 V | 1.1999 V | tt | extracted leaves |
| bias_start | at most 20 us | 0 us | every corner, 10 us and 1 ms ramps | extracted leaves (serldo_bias alone) |
| pm | at least 45 deg | 54.9 deg | ff_hot, 1 uA | extracted leaves |
| undershoot | at most 150 mV | 41.9 mV | ff_hot | extracted leaves |
| vout_sigma_tt | at most 6.666 mV | 4.33 mV | tt, 40 seeds | extracted leaves |
| vout_sigma_ss_cold | at most 6.666 mV | 4.40 mV | ss_cold, 40 seeds | extracted leaves |
| vout_sigma_ff_hot | at most 6.666 mV | 4.27 mV | ff_hot, 40 seeds | extracted leaves |
| model_sigma_tt | at most 6.666 mV | 4.28 mV | tt, 40 seeds | model |
| model_sigma_ss_cold | at most 6.666 mV | 4.35 mV | ss_cold, 40 seeds | model |
| model_sigma_ff_hot | at most 6.666 mV | 4.22 mV | ff_hot, 40 seeds | model |
| model agreement (goals) | within 25% of `mc` | 1.2% | ff_hot (1.2% at ss_cold, 1.1% at tt) | model against extracted leaves |
| psrr (stretch) | at least 30 dB | 34.1 dB | ss_cold, 500 uA, 10 kHz | extracted leaves |
| bias_current (own row) | 75 nA to 500 nA | 122 nA to 210 nA | ss_cold, ff_hot | extracted leaves (serldo_bias alone) |
| startup_peak_slow (own row) | at most 1.32 V | 1.235 V | ff_hot, 1 ms ramp | extracted leaves |
| line_peak (own row) | at most 1.32 V | 1.227 V | ff_hot, 500 uA, 1.6 V to 1.95 V in 1 us | extracted leaves |
| gain_margin (own row) | at least 10 dB | 23.2 dB | ff_hot, 1 uA | extracted leaves |
| brownout_peak (own row) | at most 1.32 V | 1.268 V | ss_cold, 500 uA, VIN 1.6 V dips to 1.3 V for 50 us and returns in 1 us (1.208 V at most in dips to 1.0 V) | extracted leaves |
| trim_sigma (own row) | at most 1 mV | 0.341 mV | ss_cold, 40 seeds trimmed at 27 C and 1.8 V | trim bench on extracted leaves |
| trim_sigma_goal (stretch) | at most 0.667 mV | 0.341 mV | ss_cold | trim bench on extracted leaves |
| trim_worst_error (own row) | at most 3 mV | 1.09 mV | ff_hot, the worst of 40 seeds trimmed at 27 C and 1.8 V | trim bench on extracted leaves |
| trim_step (own row) | at most 1.1 mV | 1.095 mV | ss_cold, code 30 to 31 | `trimcode` on extracted leaves |
| trim_monotonic (own row) | at least 0.5 mV | 1.032 mV | ff_hot, code 0 to 1 | `trimcode` on extracted leaves |
| trim_span_down (own row) | at least 16 mV | 16.75 mV | ff_hot, code 16 to 0 | `trimcode` on extracted leaves |
| trim_span_up (own row) | at least 16 mV | 16.14 mV | ff_hot, code 16 to 31 | `trimcode` on extracted leaves |
| trimpin_current (own row) | at most 10 nA | 0.001 nA | ff_hot, code 0, ground current a high pin at 1.2 V against VIN, and the pin's own | extracted leaves |
| trimpin_vout (own row) | at most 0.1 mV | 0.000001 mV | ff_hot, codes 0, 15 and 31, VOUT with the pins at 1.2 V less at VIN | extracted leaves |
| trimpin_ignd_low, trimpin_ignd_1v2, trimpin_ignd_vin (own rows) | at most 6 uA at every corner | 4.91 uA, 4.92 uA, 4.92 uA | ff_hot, 1 uA, every TRIM pin at 0 V, at 1.2 V and at VIN | extracted leaves |
| pg_valid (own row) | at least 0.9 | 0.991 | ff_hot, PG at VOUT 1.2 V less PG at 1.0 V over VIN | extracted leaves |
| pg_rise (own row) | 1.04 V to 1.10 V | 1.0702 V to 1.0751 V | ff_hot, ss_cold | extracted leaves |
| pg_threshold_mc (own row) | mean less and plus 3 sigma within 1.04 V to 1.10 V | 1.0593 V to 1.0869 V | ff_hot, ss_cold, 40 seeds a corner | extracted leaves |
| pg_glitch (own row) | at most 0.2 of VIN | 0.00008 | ss_cold, from a discharged start, from VIN 0.9 V until VOUT reaches 1.04 V | extracted leaves |
| pg_rise_delay (own row) | at most 20 us | 4.64 us | ss_cold, 1 uA, 10 us ramp | extracted leaves |
| pg_fall (own row) | at most 5 us | 3.95 us | ss_cold, VOUT 1.2 V to 50 mV below the falling threshold in 1 us | extracted leaves |
| pg_dip_fall (own row) | at most 5 us | 3.92 us | ss_cold, 1 uA, VIN dip to 1.0 V | extracted leaves |
| pg_kick (own row) | at most 2 mV | 0.57 mV | ff_hot | extracted leaves |
| pg_current (own row) | at most 400 nA | 193 nA | tt, 1 uA | extracted leaves |
| core_gain (own row of the core) | at least 60 dB | 63.9 dB | ff_hot | extracted core, TRIM pins low, pass cell's schematic as load, IB from a current source (`signoff/core.toml`) |
| gate_headroom (own row of the pass cell) | at least 0.35 V | 0.528 V | ss_cold, 500 uA | extracted pass cell (`signoff/pass.toml`) |
| bias_current_ramp (own row of the bias cell) | 75 nA to 500 nA | 122 nA to 210 nA | ss_cold, ff_hot | extracted bias cell (`signoff/bias.toml`) |
| pg_cell_threshold (own row of the monitor) | 0 mV to 20 mV | 8.05 mV to 9.95 mV | ff_hot, ss_cold | extracted monitor, bias from a current source (`signoff/pg.toml`) |
| trimin_pin_current (own row of the shifters) | at most 10 nA | 0.019 nA | ff_hot, pins at 0 V, 1.2 V or VIN | extracted shifters, VOUT from a source (`signoff/trimin.toml`) |
| trimin_reads_high, trimin_reads_low (own rows of the shifters) | output at least 0.95 VIN at 1.0 V, at most 0.05 VIN at 0.3 V | 1.000 VIN, 0.0003 VIN | every corner, ss_cold at 1.95 V | extracted shifters (`signoff/trimin.toml`) |
| trimin_startup_low (own row of the shifters) | at most 0.3 V | 0.088 V | ss_cold at 1.95 V, 10 us ramp, VOUT absent | extracted shifters (`signoff/trimin.toml`) |
| trimin_trip_fall_mc, trimin_trip_rise_mc (own rows of the shifters) | mean less 3 sigma at least 0.3 V, mean plus 3 sigma at most 1.0 V | 0.341 V, 0.810 V | ss_cold at 1.95 V, 40 seeds | extracted shifters (`signoff/trimin.toml`) |
| macro_undershoot (own row of the macro) | at most 50 mV | 42.2 mV | ff_hot, 5 uA to 50 uA in 1 us | extracted macro (`signoff/macro.toml`) |

Each drawn cell passes Magic's full DRC, KLayout's DRC deck of the kit and the LVS in its own configuration: serldo_core (414 devices and 14 ports match), serldo_bias (32 devices and 4 ports), serldo_pass (7 devices and 4 ports), serldo_pg (22 devices and 6 ports), serldo_trimin (35 devices and 13 ports) and the macro `serldo` (510 devices and 10 ports), whose LEF view also passes signoff's LEF check.

`make crossings` runs the same benches outside CI at six crossings of process, supply, temperature and passives (ss hot, ff cold, ff hot at 1.6 V, ss cold with resistors and MIM low, ff hot with them high, tt with them high). On 2026-12-26, with the four extracted leaves, the trim's pins low and the overshoot clamp in the core, every row was met there, with VOUT from 1.1993 V to 1.2003 V, ground current 4.82 uA at most, phase margin 54.4 deg or more, gain margin 23.4 dB or more, start-up within 71.4 us, a slow-ramp peak of 1.247 V at most, a line-step peak of 1.229 V at most, an undershoot of 45.2 mV at most, a bias current of 139 nA to 204 nA and a peak of 1.279 V at most in the supply dips. `pg` met its rows at 1 uA and 500 uA on the 10 us and 1 ms ramps: rising threshold 1.070 V to 1.076 V, PG high within 4.0 us, low within 3.5 us after a fall of VOUT and within 3.1 us in a dip to 1.0 V, and a kick of 0.81 mV at most. Those runs came before the TRIM pins' level shifters joined the macro. With them, `trimpin` met its rows at the six crossings, at 0.001 nA a high pin at most, 0.000002 mV between the two pin levels at most and a ground current of 4.86 uA at most.

Five planted faults are caught in every run, each patching the schematic and the layout script of its drawn cell together: a miswired bias start-up (`dead_bias_start`, by bias_start, with no start time in 5 of 6 runs), Cc on GATE instead of CC (`fault_cc_to_gate`, by pm, 33.3 deg), an input pair at 10 um2 a side (`fault_pair_min_area`, by model_sigma_tt, 9.19 mV), TRIM0 and TRIM4 exchanged (`fault_trim_bit_order`, by trim_monotonic on the code sweep without mismatch, a step of -17.2 mV) and SENSE and REF exchanged at the power-good comparator (`fault_pg_sense`, by pg_valid, -0.997). The core's configuration catches the trim string's foot strapped to the wrong node of the bottom leg (`fault_divider_tap`, by LVS).

A supply dip below dropout no longer overshoots past 1.32 V: the overshoot clamp holds the peak to 1.268 V at most in dips to 1.0 V and 1.3 V (`brownout_peak`). The release of the output hold draws a short supply peak of 2.25 mA at most on the 10 us ramp (`startup` with a 10 ns step, no row), which the datasheet states. `signoff/pending` holds one open item, the time of the whole CI, 1537 s and 1587 s on two clean-clone runs against an aim of 15 minutes (`doc/attempts/ci-time.md`), and CI prints that list.

## Set-up

The project needs `signoff`, the sign-off command installed on the project's machines, together with ngspice, Magic, netgen and KLayout (which signoff runs), Python 3 with NumPy, pytest and gdstk, and the SKY130 PDK under `$PDK_ROOT`. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. `make datasheet` also needs matplotlib (`python3 -m pip install matplotlib`), which CI does not use.

Run the sign-off of the regulator (the main job):

```
make signoff
```

Run the tests, which build the gm/ID tables, the GDS of every drawn cell and the macro's LEF view, run the unit tests and the sign-off of every configuration, and print the open items:

```
make check
```

`.ci/run` installs what these use, the Python packages into a virtual environment of its own under `build/venv`, and runs `make check`, which prints the time of each configuration's sign-off, and then the time of the whole.

## Cells

Each block is one hand-written ngspice subcircuit under `cells/`, with the reason for each size beside the device.

| Cell | Ports | Contents |
|---|---|---|
| `serldo_bias` | VIN VSS IB IBPG | Weak-inversion beta multiplier on res_high_po with lvt PMOS mirrors and a start-up latch. IB sources 158 nA at tt, and IBPG half of that to the power-good comparator. Drawn. |
| `serldo_ea` | VIN VSS INP INN OUT CC IB | Folded cascode with a pfet_01v8_lvt pair, stacked NMOS sinks, NMOS cascodes and a PMOS cascode mirror. CC is the source of the output-side cascode. OUT is held at VIN until the amplifier's own bias flows. |
| `serldo_pass` | VIN GATE VOUT CC | pfet_01v8 pass device (W = 160 um, L = 0.18 um), Cc (8.7 pF, cap_mim_m3_1) from VOUT to CC, and a 200 kOhm res_high_po with 2 pF of cap_mim_m3_1 in series from GATE to VIN. Drawn. |
| `serldo_div` | VTOP FB VSS VIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE | res_high_po divider, eight 37.5 kOhm units a leg and a dummy at each end, with a trim string of 32 steps of 269.6 Ohm between the legs (each step eight 0.69 um units in parallel), a binary tree of nfet_01v8_lvt switches that takes FB from one of 32 nodes, and an inverter on VIN for each code bit, which takes VIN levels from the level shifters. All bits low select the middle node. SENSE is the node one unit above the string, 0.569 of VTOP. |
| `serldo_clamp` | VIN VSS VOUT GATE IB | Overshoot clamp: a 0.30 pF MIM from VOUT into an nfet_01v8 diode that a pfet_01v8_lvt source holds just conducting, its copy against a trip current five times the rest current, and a pfet_01v8 pull-up of GATE to VIN that turns on when VOUT rises faster than about 0.2 V/us. Its own lvt bias of about 20 nA from IB. 60 nA at tt at rest, about 1 pA into GATE. |
| `serldo_core` | VIN VSS INP FB VTOP OUT CC IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE | Amplifier, divider and overshoot clamp, with INN on FB and the clamp between VTOP and OUT. Drawn. |
| `serldo_trimin` | VIN VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T0 T1 T2 T3 T4 | Five level shifters (`serldo_trimbit`), one a pin: a cross-coupled pfet_01v8 pair on VIN (0.42/4), pulled down by the pin and by its inverse from an inverter on VOUT, with an NMOS keeper that sets the pin-low state while VOUT is absent. A pin reads high from 1.0 V to VIN and low from 0 V to 0.3 V, and no DC path is left in either state. Drawn. |
| `serldo_pg` | VIN VSS REF SENSE IB PG | Power-good comparator: an nfet_01v8_lvt pair on an NMOS tail, lvt PMOS loads with cross-coupled devices for hysteresis, an output stage and a push-pull buffer at VIN levels. From a discharged start, PG is held low until the pair's own current flows. Drawn. |
| `serldo` | VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG | Bias, core, pass device, power-good monitor and the TRIM pins' level shifters, with VTOP on VOUT, REF on VREF, and the monitor and the shifters last. Drawn as a macro of the five leaves. |

No schematic carries wire loads, because every leaf is simulated from its extraction. The devices were sized from the gm/ID tables that `make gmid` writes to `build/gmid/` (nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, L from 0.15 um to 20 um).

## Layout

Every leaf is drawn by its own gdstk script under `layout/`, and `make gds` writes them to `build/gds/`. The drawing primitives are in `layout/draw.py`: the kit's rules, rectangles, labels, contacts and vias, a MOS column (one device, a series stack, or parallel fingers), two-gate switch strips on shared gate lines, resistor units of 0.69 um and 0.35 um, a MIM unit, tap rings, and the met2 stubs, met3 tracks and met4 trunks that wire a block. Each block's script holds only its placement table and its wires. Every pin of a device reaches its net by a met2 stub to a met3 track in the channel beside its row, and the tracks of one net meet on a met4 trunk.

| Cell | Size | Configuration | Arrangement |
|---|---|---|---|
| `serldo_core` | 174.9 um by 112.7 um (19,706 um2) | `signoff/core.toml` | see below |
| `serldo_bias` | 24.5 um by 126.5 um (3,101 um2) | `signoff/bias.toml` | Four 0.35 um by 120 um legs side by side with a dummy at each side, in a p-tap ring. XM1 in the middle of a three-by-three grid of its eight XM2 units, with dummies at the row ends, so that both centroids coincide. The eight start-up copies in rows of their own with dummies. The lvt mirror as 2/8 halves, XM3 XM4 XM5 over XM5 XM4 XM3 with dummies (XM6, IBPG's half, in place of the upper row's right dummy), and the latch row above it, in an n-well with its ring. |
| `serldo_pass` | 68.6 um by 103.4 um (7,093 um2) | `signoff/pass.toml` | The pass device as 16 fingers of 10/0.18 in an n-well on VIN with its ring, sources and drains strapped in 4.5 um of met2. Cc as four 33 um by 33 um MIM units on one VOUT plate. The snubber's 32 um MIM over its resistor, sixteen 0.69 um by 26.25 um units in series in an n-well at VIN. |
| `serldo_trimin` | 40.1 um by 18.8 um (753 um2) | `signoff/trimin.toml` | The 20 NMOS in one row in a p-tap ring, four a pin. The PMOS above them in six n-wells with their own rings, each pin's pair on VIN and its inverter's PMOS on VOUT, odd pins mirrored so that neighbouring pins share a well. Met1 bars join the VIN wells and the VOUT wells. TRIM0 to TRIM4 leave at the top edge and T0 to T4 at the bottom, in met4 |
| `serldo_pg` | 31.1 um by 51.6 um (1,610 um2) | `signoff/pg.toml` | The input pair as 4/4 halves in A B B A with a dummy at each end, and the bias, mirror, hold capacitor and buffer NMOS in a p-tap ring. The diode loads and the cross-coupled loads each between their own dummies, and the output copies, hold devices and buffer PMOS, in one n-well with its ring. The port trunks run PG, IB, SENSE and REF to the top edge, with PG farthest from REF |
| `serldo` | 309.1 um by 141.7 um (43,785 um2) | `signoff/macro.toml` | The five leaves as references, monitor, bias, core and pass from left to right and the level shifters above the core's divider, described below |

![serldo macro layout](doc/img/serldo.png)

The macro places the leaves over a VSS rail (met1 onto their rings, met3 for the pin) and under a VIN rail in met3, which met2 risers join to the rings of the monitor, the bias and the core and which the pass's own VIN strap runs into. The core's met4 trunks for IB, OUT and CC rise through the VIN rail to met3 rows above it. IB runs across to the bias, and OUT (GATE) and CC drop in met4 through the 4 um gap between the core and the pass to the pass's ports. Three more rows carry the bias's IBPG, the core's SENSE and VREF across to the monitor's ports. VTOP is joined to VOUT at the pass device's drain strap by its own sense wire, so the divider senses VOUT where the output current leaves the pass device. The pins are at the edges: VIN along the top, VSS along the bottom under the monitor, the bias and the core, VOUT along the bottom under the Cc plate, VREF at the top, straight above the core's INP trunk, TRIM0 to TRIM4 at the top above the level shifters, and PG at the top above the monitor. The level shifters sit below the VIN rail above the core's divider, in the room left beside the bias. Their outputs reach the core's trim ports by five met3 lines under their NMOS row, their VOUT is tapped from VTOP's sense wire, and their VSS runs down the gap between the bias and the core to the VSS rail.

`layout/serldo.py` also writes the LEF view (`lef/serldo.lef`, CLASS BLOCK, committed and checked against the one just built by `make gds`), whose first line names the script. Its pins are VIN and VOUT (met3, USE POWER), VSS (met3, USE GROUND), VREF (met4, USE ANALOG), TRIM0 to TRIM4 (met4, USE SIGNAL) and PG (met4, OUTPUT, USE SIGNAL), and every leaf's metal on li1 to met4, and every macro wire that is not a pin, is under an obstruction. `make lef` copies a newly built view over the committed one.

`signoff/macro.toml` judges the macro alone: Magic's and KLayout's DRC, LVS of the whole (510 devices and 10 ports match) against `cells/serldo.spice` with its leaves' schematics, a flat extraction, the LEF, and one row on the extracted macro, the undershoot for a 5 uA to 50 uA load step with 1 us edges (`macro_undershoot`, from `benches/macro.sp`, which probes only the macro's ports and prints the undershoot only when VOUT before the step is within 25 mV of 1.20 V). The regulator's rows in `signoff/serldo.toml` simulate each leaf from its own extraction, so the macro's wiring between the leaves is simulated only in `macro_undershoot`, 38.6 mV, 34.7 mV and 42.2 mV at tt, ss_cold and ff_hot against 38.2 mV, 34.4 mV and 41.9 mV on the leaves. In the macro's flat extraction the wiring, the leaves' own included, comes to 52 fF on GATE (the budget is 150 fF), 162 fF on CC, 109 fF on IB and 71 fF on VREF (`signoff run signoff/macro.toml`). VREF's row runs beside SENSE's for most of its length (16 fF between them), and no transient of the regulator's rows simulates the macro's wiring.

### The core

![serldo_core layout](doc/img/serldo_core.png)

| Group | Arrangement |
|---|---|
| Input pair | Cross-coupled quad of its four 4/20 halves (INP, FB in the lower row, FB, INP in the upper), a dummy at each end of both rows, in its own n-well on the tail with a tap ring |
| NMOS sinks and bias units | One row of stacked 2.5/20 units sharing the IB gate, P A B B R and A A B Q with a p-tap column between the halves, dummies at both ends (A and B are the CC and fold sinks, R is MN0, P is MN1 and Q is MN3) |
| PMOS cascode mirror | Common centroid A B B A of the lvt 5/20 halves, a dummy at each end |
| Divider | Sixteen 0.69 um by 78.4 um units alternating T B B T between the legs, a dummy at each end, in a p-tap ring |
| Trim string | 256 units of 0.69 um by 3.46 um in one field of eight rows, four steps of eight units a row, an end dummy at each end of every row. The steps run down the first column of steps, up the second, down the third and up the fourth, and neighbouring steps share one met1 plate across their heads, so a joint adds well under 1 Ohm to a 269.6 Ohm step. In the trim block's own p-tap ring, left of the divider |
| Overshoot clamp | Right of the NMOS bank: its PMOS (the lvt bias diode, rest and trip sources on one gate line, and the pull-up) in their own n-well, its NMOS (diode, copy and the three bias units) in a p-tap ring beside the bank's, and the 12 um MIM over the bank's right end with D on its top plate |
| Tap select | Each level of the tree is a column of two-gate strips (input, gate, output, gate, input) on two long vertical gate lines, under lvtn. Codes 0 to 15 are selected left of the string and 16 to 31 right of it, and the last level sits near the top so that FB's route stays short. The five pin inverters sit above the divider, and the gate lines and pins run to the core's top edge in met4 |

`make layout-png` draws both pictures with KLayout's module in `$PYTHON_EXE`. `signoff/core.toml` judges the core alone: DRC, LVS and extraction, and the amplifier's gain from FB to GATE (`core_gain`), with the pass cell's schematic as its load and IB from a current source. The extracted wiring adds 26.9 fF to CC, 29.5 fF to the fold node, 25.5 fF to OUT, 38.9 fF to FB, 9.0 fF to the clamp's node D and 153 fF to the tail, most of it the pair's well (`signoff run signoff/core.toml`).

### The leaves alone

| Configuration | Row | Limit | Figure | Where |
|---|---|---|---|---|
| `signoff/pass.toml` | gate_headroom: V(GATE) that carries 500 uA at VIN 1.6 V and VOUT 1.2 V | at least 0.35 V (the amplifier's output floor) | 0.528 V | ss_cold |
| `signoff/bias.toml` | bias_current_ramp: IB at the end of a 10 us supply ramp into the amplifier's input diode, IBPG into the comparator's | 75 nA to 500 nA | 122 nA to 210 nA | ss_cold, ff_hot |
| `signoff/pg.toml` | pg_cell_threshold: SENSE above REF at which the comparator's output rises, its bias from an 80 nA source | 0 mV to 20 mV | 8.05 mV to 9.95 mV | ff_hot, ss_cold |
| `signoff/trimin.toml` | trimin_pin_current: current a pin from VIN, VOUT and the pin, pins at 0 V, 1.2 V or VIN | at most 10 nA | 0.019 nA | ff_hot |
| `signoff/trimin.toml` | trimin_trip_fall_mc and trimin_trip_rise_mc: a pin's trip points over 40 seeds, mean less and plus 3 sigma | at least 0.3 V, at most 1.0 V | 0.341 V, 0.810 V | ss_cold at 1.95 V |

The extracted pass cell adds 13.7 fF to GATE (the budget is 150 fF) and 117 fF to CC. Each MIM unit reaches its capm through a met4 frame and three strips rather than a full plate, because Magic counts met4 against the met3 plate through the capm, which shields them in silicon. The pass cell has no VSS port, and its substrate capacitance (238 fF, mostly the n-well) goes to ground through signoff's `untied_substrate` node. The extracted bias cell keeps the names `start` and `running`, which are also labelled in its layout, so the benches' node sets on the latch still reach it. Its wiring is 264 fF, most of it the n-well to VSS. The extracted monitor has 211 fF of wiring.

The extracted leaves are flat, so benches of the regulator probe only the leaves' ports and the nets of `serldo` (such as `xdut.gate`), and `headroom` reaches inside the amplifier with `--schematic`.

## Error-budget model

The model (`model/`, run by signoff as the command bench `model`) measures the amplifier's input-referred offset by the open-loop ramp method. For each of the 40 seeds of `mc` it writes a copy of signoff's header with mismatch on and that seed, instances serldo_bias, serldo_core, serldo_pass, serldo_pg and serldo_trimin as `serldo` does, holds VOUT at 1.20 V with the 100 uA load on it, reads the divider's tap with FB undriven, and then ramps INP up and FB down through 1 kOhm each, up and back, at 1 mV/ms, over a span that a coarse ramp at 100 mV/ms finds first. The offset is where the holding source's current passes through zero, averaged over the two directions, and sigma(Vos) = m sigma(t). Nominal ramps without mismatch at the corner's supply and at 1.6 V and 1.95 V, and at 1 uA, 100 uA and 500 uA, give the systematic terms. The model prints every term, the systematic total and the output sigma (`model.sigma_out_mv`), and writes each seed's predicted output to `samples.csv` in its run folder. It runs four ngspice processes at a time, each in its own folder, and stops with an error when a run fails, a ramp has no crossing, or every seed gives the same crossing.

The model also predicts the trimmed output sigma as the root-sum-square of four terms: rounding to a step (the step over sqrt(12)), the trim units' own mismatch over the codes moved (from the kit's mismatch coefficients of res_high_po), the procedure's fixed step against the true one, and the drift of each seed's output between the trim's conditions (27 C, 1.8 V) and the corner's own. It reads the mean step from the divider's tap at codes 0 and 31 without mismatch, and it ramps the 40 seeds again at 27 C and 1.8 V, with a header copy in which only the temperature and supply differ, at every corner but tt, where the two conditions are the same. Those ramps are fine ramps alone, over the span of the same seed's fine ramp at the corner, since a seed's crossings move by under 0.6 mV between the two conditions, well inside the 2 mV margin of the span.

| File | Contents |
|---|---|
| `model/crossing.py` | Reading a ramp's waveform and finding its two crossings |
| `model/decks.py` | The mismatch and conditions copies of the header, the ramp deck and the tap deck |
| `model/budget.py` | The pool of ramps and the budget's equations, with the trim's terms |
| `model/trim.py` | The trim procedure, run by signoff as the command bench `trim` |
| `model/runner.py` | One ngspice run in its own folder, with its figures read back |
| `model/compare.py` | The model against `mc` seed by seed (`make model-compare`, after `make signoff`) |

## Testbenches

The testbenches are plain ngspice decks under `benches/`. signoff adds the models, corner, temperature and cells. You can run one at one corner while you work:

```
signoff sim signoff/serldo.toml startup --corner tt
```

| Bench | Measures |
|---|---|
| `reg` | VOUT, the ground current (averaged over the last 50 us) and V(GATE) at the end of a transient, at a given supply and load |
| `startup` | Settling within 2% and the peak of VOUT after a 0 to 1.6 V ramp in `tramp` (10 us, and 1 ms for the slow row) at 500 uA, and the supply's peak current (`tmax` sets the largest time step) |
| `bias` | Bias current after 10 us and 1 ms supply ramps, loaded by the amplifier's input diode |
| `loop` | Loop gain by double injection, broken at the pass gate and at the divider top, with the lowest phase and gain margins over both |
| `step` | Undershoot for a 5 uA to 50 uA load step with 1 us edges |
| `mc` | VOUT of one mismatch sample a run, 40 seeds a corner |
| `psrr` | Supply rejection at 10 kHz and 500 uA |
| `line` | VOUT excursions for supply steps between 1.6 V and 1.95 V with 1 us edges |
| `brownout` | Highest VOUT from the start of a supply dip to `vdip` for 50 us until 200 us after its return in `trise` (1 us), and the time to be back within 2% |
| `startup_late_bias` | Diagnostic start-up with an ideal current in place of the bias, arriving at `tlate` |
| `clamp` | Diagnostic, with `--schematic`: the overshoot clamp alone, its rest current, TRIP's distance from VIN and the current into GATE at rest, and its pull-up current on a 0.3 V rise of VOUT at `slew` V/us |
| `headroom` | Diagnostic, with `--schematic`: V(GATE), the tail's VSD, the pair's current and the saturation margins of the output sink and cascode |
| `core_gain` | The core alone: the steepest slope of V(GATE) against FB in a DC sweep |
| `pg` | Power-good with the output held through 1 Ohm (levels at 1.0 V and 1.2 V, thresholds on a sweep at 1 mV/us, the kick of PG's edge on the amplifier's input, and PG's fall after a 1 us drop to 50 mV below the falling threshold), then with the output free through a supply ramp in `tramp` and a dip to 1.0 V |
| `pg_threshold` | The rising threshold on a sweep of the held output, one mismatch sample a run |
| `pg_supply` | The ground current that the monitor adds, read through sources on its supply and its bias copy |
| `pg_cell` | The comparator alone: SENSE's trip points against REF, with its bias from a current source |
| `pass_gate` | The pass cell alone: the V(GATE) at which it carries 500 uA at VIN 1.6 V and VOUT 1.2 V, from a DC sweep of GATE |
| `macro` | The macro alone, on its flat extraction: the undershoot for a 5 uA to 50 uA load step with 1 us edges, printed only when VOUT before the step is within 25 mV of 1.20 V, and VOUT and the ground current before the step, probed only at the macro's ports |
| `model` | Command bench: the error-budget model above |
| `trim` | Command bench: the trim procedure on the 40 seeds of `mc` (each measured at 27 C and 1.8 V with the middle code, trimmed, and measured again at the corner's own temperature and supply), with the trimmed sigma and the worst trimmed error; at most four ngspice processes at once |
| `trimcode` | VOUT at every trim code without mismatch, the pins counting through codes 0 to 31 at 1.2 V, 80 us a code at 100 uA, for the step, range and monotonicity |
| `trimpin` | At one code and 1 uA, the ground current and VOUT with every pin low, with the code's pins at 1.2 V and with them at VIN, and the current a high pin |
| `trimin_cell` | The level shifters alone: their state while VIN rises with VOUT absent, the output and the current a pin at each pin level, and the trip points on a sweep of the pins |
| `noise` | Diagnostic: output noise density at 1 kHz and 10 kHz and its integral from 10 Hz to 100 kHz, an estimate from `.noise`, with the bench's own resistors noiseless |

`make review` repeats the runs recorded in `doc/design_review.rst`, `make crossings` runs the benches at the corner crossings (`tests/cases/serldo_crossings.toml`), and `make datasheet` runs the benches behind the datasheet's plots and draws them (`tools/datasheet_plots.py`), all outside CI. Design failures met on the way are in `doc/failures/`, and attempts at rows that are still unmet are in `doc/attempts/`.
