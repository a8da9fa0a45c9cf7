Design review
=============

The plan of serldo was checked by hand calculation against the kit's model cards before any design work, and again after its compensation changed. Once the first-cut circuit stood, it was read a third time, by simulation, for the parts that had departed from the plan (the damping of the inner loop, the helper device on the IB line, the hold without pull-down, the lvt mirror and the stacked NMOS units). The table keeps each failing case that held, how the design answers it, and the run that shows the answer.

The figures of the plan review and the circuit review are from schematic runs of the first-cut blocks, before the core was drawn, by ``signoff run`` and ``signoff sim`` at each corner. A fourth reading hunted what would break once the core was drawn and extracted and once the error-budget model was built, and its table gives figures from runs with the drawn core, extracted by Magic (C only), and the bias and pass cells as schematics. The plan beyond the specification was read by hand calculation, and the figures of the drawn leaves and the macro come from runs with all three leaves drawn and extracted. The review runs that the tables name are repeated with ``make review``, and the corner crossings (ss and ff at the other temperature end and supply, and passives against transistors) with ``make crossings``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it printed
   * - Start-up overshoot. With a 20 pF Cc from VOUT to GATE, GATE must follow VIN at 0.16 V/us once VOUT reaches 1.2 V, which needs 3.2 uA from an input device that can give 0.2 uA to 0.75 uA, so VOUT peaks near 1.42 V.
     - critical
     - Cc (8.7 pF) returns through the output-side NMOS cascode, so GATE carries only its own capacitance and the gate snubber, and VOUT rises at the tail current over Cc.
     - ``startup`` at tt, ss_cold and ff_hot: peak 1.1999 V, 1.1999 V and 1.1994 V, each the settled output. ``make crossings`` adds tt with resistors and MIM high: 1.1999 V.
   * - Adaptive bias raises the output floor. At ss_cold, 1.6 V and 500 uA the sinks' saturation voltage grows to 0.5 V or more and the loop settles near 250 uA.
     - critical
     - No adaptive bias. Every NMOS unit of the amplifier is two 2.5/20 devices in series at a fixed 150 nA a unit.
     - ``reg`` at ss_cold, 1.6 V: V(GATE) 0.577 V, 0.545 V and 0.528 V at 250 uA, 400 uA and 500 uA. Sink margin (VDS - VDSsat) 0.130 V, cascode margin 0.293 V, 0.261 V and 0.244 V. VOUT 1.1999 V in each case.
   * - A pfet_01v8 input pair cannot take a 0.6 V input. Its sources would need 1.9 V to 2.0 V at ss_cold.
     - critical
     - The pair is pfet_01v8_lvt (W = 8 um, L = 20 um a side), with its n-well on the common source.
     - ``reg`` at ss_cold, 1.6 V: tail VSD 0.283 V at 100 uA and 500 uA, input device current 120 nA.
   * - The offset budget's rule that the sinks' gm stays under a third of gm1 cannot be met, and 30 um2 devices give 12.6 mV of output sigma.
     - major
     - Devices are sized by area: pair 160 um2 a side, NMOS units 100 um2, mirror 200 um2 a side (lvt). The sinks were stacked to L = 40 um after the first mismatch run (output sigma 6.31 mV at ss_cold).
     - ``mc`` (40 seeds): output sigma 4.07 mV at tt, 4.19 mV at ss_cold, 3.96 mV at ff_hot on the schematic, and 3.81 mV, 3.92 mV and 3.68 mV with the drawn core. The model splits the output sigma into the amplifier's offset (3.96 mV at tt, sigma(Vos) 1.98 mV) and the divider (0.91 mV). It does not split the amplifier by device group, since it ramps the extracted core.
   * - The ramp counts the divider twice, and two independent 40-sample sigmas miss 25% in 12% to 18% of cases.
     - major
     - The ramp drives INP and FB through 1 kOhm each, the divider's tap is read in the same sample with FB undriven, and the model uses the seeds and instance order of ``mc``.
     - ``tests/test_model_decks.py`` holds the model's header and device order against ``mc``'s decks at the three corners. ``make model-compare`` on ``signoff run signoff/serldo.toml``: correlation 0.9999 seed by seed at every corner, model 4.06 mV, 4.18 mV and 3.91 mV against ``mc``'s 3.81 mV, 3.92 mV and 3.68 mV (6.3% to 6.7%).
   * - Phase margin was budgeted at nominal Cc. At ff_hot with the MIM at low density direct Miller gave 45 deg to 56 deg.
     - major
     - Current-buffer compensation, budgeted at ff_hot with cap low, with the gate snubber below.
     - ``loop`` at ff_hot, 1 uA: phase margin 55.6 deg, gain margin 23.8 dB, unity-gain frequency 30.8 kHz. The DC loop gain there is 55.5 dB, under the plan's 60 dB, because the lvt mirror and its cascode share only 0.37 V above GATE. ``make crossings`` (ss and ff with resistors and MIM both high and both low): phase margin 55.1 deg or more.
   * - The pass device at long L cannot carry 500 uA at ss_cold.
     - minor
     - pfet_01v8, W = 160 um, L = 0.18 um.
     - ``reg`` at ss_cold, 1.6 V, 500 uA: V(GATE) 0.528 V. At ff_hot, 1.95 V, 1 uA: V(GATE) 1.581 V and VOUT 1.2000 V. The device leaks 3 nA at ff_hot with VSG = 0 (DC sweep).
   * - Run time of about 340 ngspice runs.
     - minor
     - The model's ramps run in a pool of at most four workers, 45 samples a corner.
     - ``signoff run signoff/serldo.toml`` takes 3.0 minutes on 8 cores with the model and its planted fault, and ``signoff run signoff/core.toml`` 36 s.
   * - The soft start runs at the tail current over Cc. At ss_cold with cap high it settles 72 us to 98 us after the ramp starts.
     - major
     - The tail is two units (244 nA at ss_cold). The IB line, which holds several pF of NMOS gates, is charged by a helper device while GATE is held, so the amplifier is ready by the end of the ramp.
     - ``startup`` at ss_cold: VOUT reaches 0.6 V, 1.0 V and 1.176 V at 25.6 us, 45.1 us and 71.0 us, and settles at 71.0 us. At tt 54.9 us, at ff_hot 43.7 us.
   * - A late bias lets the pass device set the peak. If IB arrives after VIN is up, the cascode pulls GATE onto CC and VOUT heads for 1.34 V to 1.39 V.
     - major
     - GATE is held at VIN until the amplifier's own bias flows, and CC settles before the hold is released. The bias arrives by VIN = 0.90 V on the 10 us ramp.
     - ``startup_late_bias`` (ideal current for the bias, diagnostic): peak 1.1999 V at tt and at ss_cold, for arrival at 10 us and at 30 us. Settling 55.3 us and 75.1 us at tt, 61.3 us and 81.0 us at ss_cold. Note that the helper device on the IB line lets the amplifier run on its own current before the late bias arrives, so this run no longer shows the amplifier waiting for IB.
   * - A break between VOUT and VTOP leaves the loop through Cc, the cascode and GATE closed. That loop crosses unity near 1 MHz at 500 uA with 10 deg to 20 deg of margin, while the bench reads 70 deg or more.
     - critical
     - ``loop`` also breaks at GATE, which cuts every loop, and reports the lowest margin over both breaks and every unity crossing. The inner loop is damped by the gate snubber, the pair runs in moderate inversion and the cascodes at 300 nA. A project row holds the gain margin at 10 dB.
     - ``loop`` before the fix: 3 deg at 500 uA and tt. After it: 55.6 deg to 66.2 deg over tt, ss_cold and ff_hot and 1 uA to 500 uA, gain margin 23.8 dB or more.
   * - A bias stuck at zero current passes ``bias_start`` with 0 us, since a dead current is within 10% of itself.
     - major
     - ``bias`` prints no start time unless the final IB lies between 75 nA and 500 nA, and a project row holds that window. The planted fault ``dead_bias_start`` miswires the start-up kick and must fail ``bias_start``.
     - ``bias``: IB 158 nA at tt, 122 nA at ss_cold, 209 nA at ff_hot, start 0 us on both ramps. With the fault, 5 of 6 runs print no start time.
   * - A slow supply ramp lets VOUT follow VIN. On a 1 ms ramp the hold is released near VIN = 1.0 V, but a pfet_01v8 mirror cannot pull GATE up until VIN reaches about 1.35 V at ss_cold, so VOUT tracked VIN up to 1.291 V at ss_cold and 1.312 V at ss with resistors and MIM low.
     - major
     - The mirror is pfet_01v8_lvt, which conducts from VIN near 1.0 V. A project row holds the slow-ramp peak at 1.32 V.
     - ``startup`` with a 1 ms ramp (row ``startup_peak_slow``): peak 1.235 V or less at the three corners, and 1.246 V or less over ``make crossings``.

Circuit review
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it printed
   * - A supply step from 1.6 V to 1.95 V with a 1 us edge at ss_cold and 500 uA took VOUT to 1.419 V, because a 1.6 pF Cf from VOUT to GATE, then the inner-loop damping, held GATE to VOUT.
     - major
     - Cf was replaced by a series 200 kOhm and 2 pF from GATE to VIN, with Cc at 8.7 pF. A project row holds the line-step peak at 1.32 V.
     - ``line``: +18.0 mV and -17.2 mV at ff_hot, 500 uA, peak 1.217 V over every corner and load.
   * - Cf cost 21 dB of supply rejection at 10 kHz (18.1 dB with it, 39.3 dB without).
     - minor
     - Same fix as above.
     - ``psrr``: 34.3 dB at ss_cold, 35.2 dB at tt, 34.8 dB at ff_hot, so the stretch row is met.
   * - A supply dip below dropout followed by a fast recovery overshoots. In dropout the loop drives GATE to its floor, and when VIN returns within 1 us the pass device stays on until GATE slews back up. With Cf the peak was 1.466 V at ff_hot, 1 uA.
     - major
     - Partly. Without Cf GATE slews faster and follows VIN through the snubber, but the peak is still above 1.32 V at light load. A dip below 0.9 V re-arms the hold and recovers cleanly. No specification row covers a dip, and the case is listed in ``signoff/pending``.
     - ``brownout`` (dip to 1.0 V for 50 us, back in 1 us): peak 1.379 V at tt, 1.320 V at ss_cold and 1.396 V at ff_hot at 1 uA, 1.289 V or less at 500 uA. A dip to 0.5 V peaks at 1.202 V.
   * - The operating point of ``loop`` at ss_cold with VIN = 1.95 V found the bias latch half on (IB 1281 nA), so no margin was printed there.
     - minor
     - The latch had a second self-consistent state. Eight copies of XM1 now pull its ``start`` node down against a 0.42/20 limiter.
     - ``loop`` at ss_cold, 1.95 V: IB 127.5 nA, phase margin 58.5 deg to 62.4 deg, gain margin 28.3 dB or more.

Review before drawing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it printed
   * - Probes into the core stop working once it is extracted. ``reg`` printed the tail voltage, a sink's middle node and three device figures from inside the amplifier. The extracted core is flat and renumbered, and signoff rewrites probes only for a drawn cell instanced in the deck itself, so ngspice would void every run of ``reg`` and with it function_tt, vout and ignd. ``psrr``, ``make review`` and ``make crossings`` would break the same way.
     - critical
     - ``reg`` prints only VOUT, the ground current and V(GATE). The headroom figures moved to the diagnostic bench ``headroom``, which ``make review`` runs with ``--schematic``. ``psrr`` instances bias, core and pass itself and reads IB through a series source, as ``loop`` does.
     - ``signoff run signoff/serldo.toml`` with the core drawn: function_tt 1.1999 V, vout 1.1994 V to 1.2003 V, ignd 3.764 uA, psrr 34.5 dB or more. ``make review`` and ``make crossings`` ran to the end on the drawn core. ``headroom`` at ss_cold, 1.6 V, 500 uA (``--schematic``): V(GATE) 0.528 V, tail VSD 0.283 V, sink margin 0.130 V, cascode margin 0.244 V, as before.
   * - The model's header would have no mismatch. Its rows have no samples, so the header that signoff gives it holds the plain sections and one seed. All 40 ramps would then be equal, and the model would print 0 mV and pass.
     - critical
     - For sample N of 1 to 40 the model writes a copy of the header with MC_MM_SWITCH=1 and ``.option seed=N`` and nothing else changed, and stops when every crossing is equal, a ramp has no crossing or a run fails.
     - ``tests/test_model_decks.py`` compares the copy with an ``mc`` deck line by line at each corner, and ``tests/test_crossing.py`` fails on 40 equal crossings. The model's spread is 1.98 mV of Vos at tt, so the draw is on.
   * - Once the core is drawn, ``mc`` draws the extracted core's devices in Magic's order, dummies included, while a model that includes the schematic core draws other devices, so their samples would be unrelated.
     - major
     - The model lists serldo_bias, serldo_core and serldo_pass as its cells and includes only ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so it ramps the extracted core as ``mc`` simulates it. The drawn core changed the draw: the 40-seed output sigma moved from 4.07 mV, 4.19 mV and 3.96 mV (schematic) to 3.81 mV, 3.92 mV and 3.68 mV (extracted).
     - ``make model-compare``: each seed's predicted output follows its ``mc`` sample with a correlation of 0.9999 and an rms difference of 0.04 mV to 0.06 mV at each corner.
   * - A planted input-pair fault that patches the schematic alone does nothing, because the drawn pair (160 um2 a side) is what is simulated, and a pair at true minimum area gives an offset that a ramp sized for 2 mV would miss.
     - major
     - ``fault_pair_min_area`` patches ``cells/serldo_ea.spice`` and ``pair_slot`` of ``layout/serldo_core.py`` together to 1/5 halves (10 um2 a side), with ``make gds`` as its build. A coarse ramp of ±100 mV finds the crossings, and each slower ramp spans those of the one before.
     - ``signoff run signoff/serldo.toml``: the fault is caught by model_sigma_tt at 10.25 mV. On a copy, the patched core stays DRC and LVS clean and ``mc`` gives 10.1 mV at tt.
   * - The amplifier's lag on a held output shifts the mean ramp crossing by about 3 mV input-referred at 10 mV/ms.
     - moderate
     - Each seed ramps up and then down at 1 mV/ms and averages the two crossings. The lags of the two directions are not equal, because GATE leaves a different rail on each, so about 0.1 mV to 0.3 mV of lag survives the average and changes with the load. The systematic terms are taken at zero slope, from ramps at 1 mV/ms and 0.25 mV/ms, as V(0) = 2 V(m/4) - V(m).
     - ``tests/test_crossing.py`` recovers -1.5 mV from a lagged pair with 4 mV of lag. At tt, 100 uA, one nominal sample read -0.32 mV, -0.09 mV and -0.02 mV at 5, 1 and 0.25 mV/ms (lag 2.85 mV, 1.17 mV and 0.53 mV). The model's systematic outputs match ``reg`` within 0.5 mV at every corner and load that both run.
   * - The output hold's release kicks the output. On the 10 us ramp at 500 uA, GATE falls from VIN within about 1 us of the release, and the supply current peaks at several times the rated load. XMK feeds the IB line 1.3 uA to 2.1 uA while held, not the few hundred nA that its comment said, and CC is still within 30 mV of VSS at the release.
     - minor
     - ``startup`` prints the supply's peak current (``inrush_ma``). No row binds it, and it will be stated in the datasheet. XMK at l = 8 um cuts the peak to about 0.8 mA but settles 12 us later at ss_cold (83 us on the schematic against 71 us), so the release was left as it is, because that costs start-up margin. The comments on XMK and the hold were corrected.
     - ``startup`` with a 10 ns step (``make review``), 10 us ramp at 500 uA, extracted core: 2.25 mA at tt, 1.50 mA at ss_cold and 1.89 mA at ff_hot, and 0.52 mA on the 1 ms ramp. On the schematic, before the core was drawn, the same runs gave 4.49 mA, 4.44 mA and 2.92 mA. The extracted capacitances soften the kick, and VOUT then settles later at ss_cold (77.7 us against 71.0 us).

The drawn core was checked against the same rows. ``signoff run signoff/core.toml`` passes Magic's and KLayout's DRC and the LVS (60 devices and 8 ports), and its row core_gain (amplifier gain from FB to GATE) is 63.9 dB at ff_hot and 75.5 dB at tt against 60 dB. The phase margin at ff_hot and 1 uA is 55.2 deg with the extracted core against 55.6 deg on the schematic, and 55.2 deg is the lowest over the three corners and four loads. The extracted wiring adds 26.9 fF to CC, 29.5 fF to the fold node, 20.0 fF to OUT and 153 fF to the tail, of which 122 fF is the pair's well to the substrate. ``make crossings`` on the drawn core met every row at the six crossings: VOUT 1.1992 V to 1.2003 V, phase margin 54.8 deg or more, start-up within 71.1 us, a slow-ramp peak of 1.246 V at most, a line-step peak of 1.228 V at most and an undershoot of 44.9 mV at most.

Review of the plan beyond the specification
-------------------------------------------

Once the specification was met on the drawn core, the plan gained the whole drawn macro, a divider trim, a power-good monitor and a bound on the output's overshoot after a supply dip. That plan was read against the circuit, benches, model, configurations and faults as they stood, by hand calculation from the kit's model cards and the project's own records, with no simulation. The plan was changed as the table says. Each row names the part of the plan that closes it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix in the plan, and its state
     - Test or run, and what it printed
   * - The overshoot bound could not be met as first planned. A dip of VIN to 1.0 V that returns in 1 us drives VOUT from 1.05 V to 1.30 V in 0.35 us at tt, which leaves about 0.1 us between 1.25 V and 1.32 V. A comparator on 0.1 uA to 0.2 uA needs 0.25 us or more before it can drive a pull-down, no divider tap lies between 1.200 V and 1.371 V, and a clamp on GATE's floor would take the 1.07 V of VSG that 500 uA needs at ss_cold.
     - critical
     - The bound comes from a mechanism with no static current that the rise itself drives (a transient pull-up of GATE fed by Cc's displacement current at CC, about 6 uA at 0.7 V/us, or the output hold re-armed in dropout), for at most 0.1 uA more ground current. The power-good comparator no longer carries it. Closed by the overshoot clamp below, a pull-up of GATE that a sense capacitor of its own trips on the rise of VOUT, for 60 nA at tt.
     - ``brownout_peak`` in ``signoff run signoff/serldo.toml`` at the three corners, 1 uA and 500 uA, dips to 1.0 V and 1.3 V: 1.1995 V to 1.2679 V against 1.32 V, where it was 1.387 V, 1.326 V and 1.408 V at 1 uA in a dip to 1.0 V. ``pm``, ``gain_margin``, ``step``, ``line_peak``, ``startup`` and ``startup_peak_slow`` moved by at most 0.2 deg, 0.01 dB, 0.16 mV, 0.42 mV, 0.07 us and 0.02 mV. ``brownout_recovery`` left ``signoff/pending``.
   * - Power-good is blind on a slow ramp. A PMOS lvt pair at a 0.6 V input needs its sources near 1.3 V plus 0.15 V for the tail at ss_cold, so VIN of 1.45 V or more, while in dropout on the 1 ms ramp VOUT passes 1.067 V at VIN near 1.07 V. PG would rise about 240 us late, and its state in a dip to 1.0 V is undefined.
     - major
     - An nfet_01v8_lvt pair on an NMOS tail mirrored from IB, PG pulled low until the comparator's own tail current flows, and the VIN range over which PG is valid stated in the datasheet. Closed by the power-good monitor below.
     - ``pg`` in ``signoff run signoff/serldo.toml`` at the three corners, 1 uA and 500 uA, 10 us and 1 ms ramps: PG at most 0.00008 of VIN from VIN 0.9 V until VOUT reaches 1.04 V, high 1.6 us to 4.6 us after VOUT passes the rising threshold (VOUT passes it at VIN near 1.08 V on the 1 ms ramp), and low 1.4 us to 3.9 us after VOUT passes the falling threshold in a dip to 1.0 V. At the six crossings of ``make crossings`` the same rows were met, within 4.1 us and 3.2 us.
   * - The new parts do not fit the configurations, tests and faults as they stood. A comparator inside ``serldo`` that no configuration lists leaves every deck with an undefined subcircuit. An instance placed ahead of the core shifts every mismatch draw, so the model and ``mc`` decorrelate and the device-order test fails. The trim removes the strap line that ``fault_divider_tap`` patches. A fault that patches only the schematic of a drawn cell catches nothing, and every deck changes its port count.
     - major
     - New leaves are drawn, with their own configurations, and listed in ``signoff/serldo.toml``. New instances go last in ``serldo`` and in the model's ramp deck. Every deck changes in the landing that changes a port. A layout patch is remade with the script that it patches, and every fault on a drawn cell patches its layout too. Closed for the pass and bias faults by the drawn leaves, for the trim by the divider trim, and for the monitor by the power-good monitor below.
     - ``signoff run signoff/serldo.toml`` with all three leaves drawn: ``dead_bias_start`` (XMS3's drain on nbias in the schematic and the layout script, with ``make gds``) caught by bias_start, 5 of 6 runs with no start time. ``fault_cc_to_gate`` (the Cc units' top plate on GATE in both) caught by pm, 33.7 deg at ff_hot and 1 uA. ``fault_pair_min_area`` and ``fault_divider_tap`` were remade against the scripts after the primitives moved to ``layout/draw.py``, and are still caught (7.61 mV by model_sigma_tt, and by the core's LVS). The device-order fixtures were remade from the new decks and came out unchanged, because the extracted leaves enter through the cells file that both decks include. With the trim, every deck ties TRIM0 to TRIM4 to VSS in the same landing, ``fault_divider_tap`` was remade on the new strap (the trim string's foot on the wrong node of the bottom leg), still caught by the core's LVS, and ``fault_trim_bit_order`` patches the schematic and the layout script together (see the divider trim below). With the monitor, ``serldo_pg`` is listed in ``signoff/serldo.toml`` with its layout and goes last in ``serldo`` and in the model's ramp deck, every deck gained PG into 1 pF in the same landing, and the device-order fixtures were remade (the ``mc`` decks gained the instance and the pin, the headers came out unchanged, and the test passes at the three corners).
   * - The trim's range and unit size. Five pins with all low as the middle code give codes -16 to +15, so +15 mV at 1 mV a step, short of plus and minus 16 mV. A 1 mV step is about 250 Ohm of the 600 kOhm string, less than the contact head of a 0.69 um res_high_po unit (about 400 Ohm), so the smallest step drawn that way is about 3 mV.
     - minor
     - Steps of at most 1.1 mV over at least -16 mV to +16 mV, and the trim string drawn in 5.73 um wide units. Closed by the divider trim, with each step drawn as eight 0.69 um units in parallel instead of one 5.73 um unit, because the wide unit's step moved 1.6% between tt and ss_cold against the 0.69 um legs and its largest step passed 1.1 mV (``doc/failures/trim-wide-unit-corner-drift.md``).
     - ``trim`` in the ``make check`` of the divider trim below: the steps run from 1.033 mV to 1.094 mV over the codes and corners, the range is -16.75 mV to +16.14 mV at its narrowest (ff_hot), and the output rises at every code. The core's LVS matches every unit (404 devices), and Magic extracts each unit at l = 3.46 um, the schematic's length.
   * - The power-good sense fault can slip through. With SENSE and REF exchanged, PG rises as VOUT falls past about 1.05 V, inside the threshold window, if the bench sweeps VOUT down first.
     - minor
     - The rising threshold is measured on a rising sweep only, and a row requires PG low at VOUT = 1.0 V and high at 1.2 V. Closed by the power-good monitor below.
     - ``fault_pg_sense`` (SENSE and REF exchanged at the pair in the schematic and the layout script) caught by pg_valid at -0.997 to -0.988 over the corners, where the intact monitor gives 0.991 or more.

Checked and found to hold in that reading: the ground current with the monitor (4.16 uA at most against 6 uA), the macro's area (about 25,000 um2 before assembly, under 0.06 mm2), the trim switches' resistance (about 13 kOhm a level at ss_cold, a pole near 1 MHz on FB, under 2 deg at ff_hot), GATE wiring of 150 fF beside the snubber's 2 pF (1 deg to 2 deg), the trim bit-order fault (about half the seeds move by 17 mV, trimmed sigma near 10 mV), a PG edge's kick on VOUT through VREF (a few fC, well under 2 mV) and PG's timing in regulation (under 1 us). Not estimated: the drift between trim and use, which the ``trim`` bench must show.

The drawn leaves and the macro
------------------------------

The bias and pass cells were then drawn, each with its own configuration, and the macro was assembled from the three leaves. Every row of the regulator now simulates each leaf from its own extraction by Magic (C only), and the bias and pass schematics lost their estimated wire loads. The drawing primitives moved from the core's script to ``layout/draw.py``, and the core's GDS came out with the same polygons and labels as before.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Extracted core, schematic bias and pass
     - Three extracted leaves
     - Budget
   * - serldo_core alone: area, wiring, core_gain at ff_hot (``signoff run signoff/core.toml``)
     - 11,382 um2, 676.4 fF, 63.94 dB
     - 11,382 um2, 676.4 fF, 63.94 dB
     - unchanged
   * - Phase margin at ff_hot and 1 uA, lowest over both breaks
     - 55.2 deg
     - 55.4 deg
     - within 3 deg
   * - Start-up settling within 2% at ss_cold, 10 us ramp, 500 uA
     - 77.7 us
     - 78.3 us
     - 100 us
   * - Ground current at tt and 1 uA
     - 3.764 uA
     - 3.768 uA
     - 6 uA
   * - ``mc`` output sigma, tt, ss_cold, ff_hot
     - 3.81, 3.92, 3.68 mV
     - 3.54, 3.60, 3.48 mV
     - 6.666 mV
   * - Model output sigma, tt, ss_cold, ff_hot
     - 4.06, 4.18, 3.91 mV
     - 3.48, 3.55, 3.44 mV
     - 6.666 mV
   * - Model against ``mc``
     - 6.6%, 6.7%, 6.3%
     - 1.6%, 1.6%, 1.4%
     - 25%

The ``mc`` draw changed with the extraction, because the leaves now bring their devices in Magic's order, and the bias mirror as 2/8 halves, so the 40 seeds draw other values. The model follows, since it ramps the same extracted leaves with the same seeds.

The pass cell's extraction adds 13.7 fF to GATE, against a budget of 150 fF, and 117 fF to CC. The first drawing added 390 fF to CC, of which 381 fF was Magic's count of the MIM's full met4 top plate against its met3 bottom plate, through a capm that shields them in silicon, and the simulated Cc was then 4.4% above its drawn 8.7 pF (phase margin 56.1 deg at ff_hot and 1 uA). The MIM unit now reaches its capm through a met4 frame and three strips, and 97 fF is left between CC and VOUT, most of it the met4 that joins the units and carries CC over the VOUT plate (``doc/failures/pass-mim-top-plate-coupling.md``). The pass cell has no VSS port, and its substrate capacitance (238 fF, mostly the n-well) goes to ground through signoff's ``untied_substrate`` node. Its own row, the V(GATE) that carries 500 uA at VIN 1.6 V and VOUT 1.2 V at ss_cold, is 0.528 V on the extraction against 0.529 V on the schematic and the amplifier's floor of 0.35 V.

The bias cell's start-up latch still powers up in its start state with its extracted MOS capacitors. ``signoff sim signoff/bias.toml bias --corner tt,ss_cold,ff_hot --at tramp=1e-5,1e-3`` gave a start time of 0 us in every run, with IB reaching 90% at VIN of 0.795 V, 0.966 V and 0.668 V on the 10 us ramp (0.746 V, 0.901 V and 0.642 V on the schematic) and 0.971 V, 0.966 V and 0.948 V on the 1 ms ramp. The first drawing delayed IB to 1.10 V at ss_cold, because its met4 trunks coupled ``start`` and ``running`` to the mirror lines, and the trunks were spread apart to mend it (``doc/failures/bias-layout-latch-coupling.md``).

The macro passes Magic's and KLayout's DRC, LVS of the whole (98 devices and 4 ports) against ``cells/serldo.spice``, and the LEF check, and is 201 um by 138 um (27,766 um2, against 60,000 um2). Its own row, VOUT on the flat extraction of the whole macro at 100 uA, is 1.1996 V to 1.1999 V over the three corners. In that flat extraction the macro's wiring, the leaves' own included, comes to 52 fF on GATE (the budget is 150 fF), 162 fF on CC and 97 fF on IB.

``make crossings`` on the three extracted leaves met every row at the six crossings: VOUT 1.1992 V to 1.2003 V, ground current 4.51 uA at most, phase margin 54.9 deg or more (ff hot at 1.6 V, 1 uA), gain margin 24.3 dB or more, start-up within 71.6 us, a slow-ramp peak of 1.247 V at most, a line-step peak of 1.229 V at most, an undershoot of 44.8 mV at most and a bias current of 139 nA to 204 nA with no start-up delay.

The divider trim
----------------

The divider gained a 32-code trim in the core: a string of 32 steps of 269.6 Ohm between the two legs, a five-level tree of nfet_01v8_lvt switches (1/0.15) that takes FB from one of the string's 32 nodes, and the inverters of the five TRIM pins. The figures come from ``make check`` on the commit that added the trim (``signoff run`` of every configuration).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before the trim
     - With the trim, pins low
     - Budget
   * - serldo_core alone: area, wiring, core_gain at ff_hot
     - 11,382 um2, 676.4 fF, 63.94 dB
     - 19,706 um2, 1,279 fF, 63.94 dB
     - at least 60 dB
   * - Phase margin at ff_hot and 1 uA, lowest over both breaks
     - 55.4 deg
     - 55.0 deg
     - within 3 deg
   * - Gain margin at ff_hot and 1 uA
     - 24.1 dB
     - 23.2 dB
     - 10 dB
   * - Start-up settling within 2% at ss_cold, 10 us ramp, 500 uA
     - 78.3 us
     - 78.1 us
     - 100 us
   * - Ground current at tt and 1 uA
     - 3.768 uA
     - 3.740 uA
     - 6 uA
   * - ``mc`` output sigma, tt, ss_cold, ff_hot
     - 3.54, 3.60, 3.48 mV
     - 3.78, 3.84, 3.71 mV
     - 6.666 mV
   * - Model output sigma, tt, ss_cold, ff_hot
     - 3.48, 3.55, 3.44 mV
     - 4.00, 4.06, 3.93 mV
     - 6.666 mV
   * - Model against ``mc``
     - 1.6%, 1.6%, 1.4%
     - 5.9%, 5.6%, 6.1%
     - 25%
   * - Macro: area, LVS
     - 27,766 um2, 98 devices and 4 ports
     - 37,965 um2, 442 devices and 9 ports
     - 60,000 um2

With its pins low the trim leaves every row met. The divider's current falls from 2.000 uA to 1.971 uA, since the string adds 8.6 kOhm to the legs' 600 kOhm, and the switches add no error because they carry no DC current. At ss_cold and VIN 1.6 V an lvt switch of 1/0.15 is 2.9 kOhm with its tap at 0.6 V, 14 kOhm for the five levels beside the divider's 152 kOhm at FB, and the extracted wiring on FB is 38.9 fF. An nfet_01v8 switch of that size would be 6.3 kOhm there, and 530 kOhm at VIN 1.35 V on the way up, where the lvt switch is 73 kOhm. The ``mc`` spread moved because the trim's 256 units, 62 switches and 10 inverter devices join the core's devices in Magic's order, so each seed draws other values. Forty seeds give a sigma within about 11% of the true one, and the change is within that. The model still follows ``mc`` seed by seed (correlation 0.9998 or more), and it now lies above ``mc`` because its root-sum-square takes the amplifier and divider terms as uncorrelated, while these 40 seeds draw them with a sample correlation of -0.22 to -0.24.

``make crossings`` with the trim's pins low met every row at the six crossings: VOUT 1.1993 V to 1.2003 V, ground current 4.48 uA at most, phase margin 54.6 deg or more (ff hot at 1.6 V, 1 uA), gain margin 23.4 dB or more, start-up within 71.4 us, a slow-ramp peak of 1.247 V at most, a line-step peak of 1.229 V at most, an undershoot of 45.0 mV at most and a bias current of 139 nA to 204 nA with no start-up delay.

The ``trim`` bench found the step, the range and the trimmed accuracy at each corner. The steps run from 1.033 mV to 1.094 mV over the codes and corners, and the range is -16.75 mV to +16.14 mV at its narrowest, at ff_hot. The trimmed sigma is 0.287 mV at tt, 0.280 mV at ss_cold and 0.313 mV at ff_hot, against 1 mV (and the goal's 0.667 mV), and the model predicts 0.306 mV, 0.341 mV and 0.331 mV. The drift between the trim's 27 C and 1.8 V and the corner's own conditions, which the review left to this bench, is 0.146 mV at ss_cold and 0.124 mV at ff_hot by the model. ``fault_trim_bit_order`` (TRIM0 and TRIM4 exchanged in the schematic and the layout script) is caught by trim_sigma at 13.74 mV at tt (13.13 mV to 13.74 mV over the corners), against the review's estimate near 10 mV.

The first string was drawn in 5.73 um units, as the plan had it. Its step was 1.6% larger at ss_cold than at tt, because the kit widens every res_high_po body by 0.011 um at ss, which is 1.6% of the legs' 0.69 um units and 0.2% of a 5.73 um one. Its largest step then reached 1.109 mV at ss_cold, and by hand the 15 steps up at ff_hot would have come to about 15.85 mV. Eight 0.69 um units in parallel track the legs, and the step then moves by less than 0.5% over the corners (``doc/failures/trim-wide-unit-corner-drift.md``). A step grows as VOUT squared, which the first sizing missed (``doc/failures/trim-step-grows-with-code.md``).

The power-good monitor
----------------------

``serldo_pg`` is a fourth drawn leaf, placed last in ``serldo``. An nfet_01v8_lvt pair (8/4 a side) on an NMOS tail compares SENSE, the divider's node one unit above the trim string, with VREF. Its bias is a half copy of IB from a new output of ``serldo_bias`` (XM6, one 2/8 lvt half in place of a row-end dummy), 79 nA at tt. The pair's lvt PMOS loads are a diode and a cross-coupled device a side (1/8 and 1.3/8), which give the hysteresis, and half copies of the diodes feed an NMOS mirror and then three inverters on VIN. Two small PMOS devices with their gates on the load nodes charge a release node once the pair conducts, and until then a PMOS holds the buffer's input at VIN, so PG stays low. The figures come from ``signoff run`` of every configuration on the commit that added the monitor.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - With the trim, pins low
     - With the monitor
     - Budget
   * - Ground current at tt and 1 uA
     - 3.740 uA
     - 3.933 uA (the monitor's share 193 nA by ``pg_supply``)
     - 6 uA, and 0.4 uA for the monitor
   * - Phase margin at ff_hot and 1 uA, lowest over both breaks
     - 55.0 deg
     - 55.0 deg
     - 45 deg
   * - Start-up settling within 2% at ss_cold, 10 us ramp, 500 uA
     - 78.1 us
     - 78.1 us
     - 100 us
   * - ``mc`` output sigma, tt, ss_cold, ff_hot
     - 3.78, 3.84, 3.71 mV
     - 3.78, 3.84, 3.71 mV
     - 6.666 mV
   * - Model against ``mc``
     - 5.9%, 5.6%, 6.1%
     - 5.9%, 5.6%, 6.1%
     - 25%
   * - Macro: area, LVS
     - 37,965 um2, 442 devices and 9 ports
     - 43,785 um2, 465 devices and 10 ports
     - 60,000 um2

Every locked row and every earlier own row kept its figure to the digits that the report prints, the ``mc`` and model sigmas included, apart from the ground current. The monitor's devices come after bias, core and pass in every deck, as the device-order test holds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Power-good figure (``pg``, held output for the thresholds)
     - tt
     - ss_cold
     - ff_hot
   * - Rising threshold, falling threshold, hysteresis
     - 1.0734 V, 1.0368 V, 36.7 mV
     - 1.0751 V, 1.0353 V, 39.7 mV
     - 1.0702 V, 1.0402 V, 30.0 mV
   * - Rising threshold over the 40 seeds: mean, sigma, mean less and plus 3 sigma (``pg_threshold``)
     - 1.0742 V, 4.41 mV, 1.0609 V to 1.0874 V
     - 1.0758 V, 4.75 mV, 1.0616 V to 1.0901 V
     - 1.0708 V, 3.99 mV, 1.0589 V to 1.0828 V
   * - PG low after VOUT falls from 1.2 V to 50 mV below the falling threshold in 1 us
     - 3.25 us
     - 3.95 us
     - 2.75 us
   * - Kick of a PG edge on VREF less FB, doubled to the output
     - 0.46 mV
     - 0.44 mV
     - 0.57 mV

The first loads were 2/16 and 2.4/16, which matched better (1.8 mV of threshold sigma at SENSE on the comparator alone against 2.7 mV now) but put about 0.6 pF on each load node, and PG then fell 5.2 us to 5.6 us after the 50 mV drop on the comparator's own bench (``doc/failures/pg-load-capacitance.md``). The first drawing put PG's port trunk beside REF's, and the kick was 2.15 mV at ff_hot against 2 mV. The trunks now run PG, IB, SENSE and REF with REF's channel track away from the pair's drains (``doc/failures/layout-pg-ref-coupling.md``). In the macro VREF's met3 row runs beside SENSE's (16 fF), which no transient simulates, since the regulator's rows run on the leaves' own extractions.

The drawn monitor is 31.1 um by 51.6 um and passes both DRC decks and LVS (22 devices and 6 ports), with 211 fF of wiring. Its own row, SENSE above REF at which the output rises with the bias from an 80 nA source, is 8.05 mV to 9.95 mV over the corners (limit 0 mV to 20 mV). The core's SENSE pin is a met4 trunk from the divider's link between its two upper units to the core's top edge, and the bias's IBPG a met4 trunk from XM6. The core and bias stay DRC- and LVS-clean (404 devices and 14 ports, 32 devices and 4 ports), and ``fault_divider_tap`` is still caught by the core's LVS. ``fault_trim_bit_order`` was remade, because the divider's port line it patches gained SENSE, and it is still caught by trim_sigma at 13.74 mV.

``pg`` at the six crossings of ``make crossings`` (``signoff sim tests/cases/serldo_crossings.toml pg`` at 1 uA and 500 uA on both ramps) met every power-good row: rising threshold 1.070 V to 1.076 V, falling 1.034 V to 1.040 V, PG high within 4.1 us, low within 3.6 us after the fall and within 3.2 us in the dip, highest PG 0.00009 of VIN before VOUT is valid, and a kick of 0.76 mV at most.

The overshoot clamp
-------------------

``serldo_clamp`` is a third block of the core, drawn with it and instanced after the amplifier and the divider. A 12 um by 12 um MIM (0.30 pF) from VTOP, the divider's sense of VOUT, carries Cs dVOUT/dt onto node D, an nfet_01v8 diode of 1/2 that a 1/20 pfet_01v8_lvt source holds just conducting. The diode's copy pulls the node TRIP against a source five times its rest current, so TRIP falls once VOUT rises faster than about 0.2 V/us, and a pfet_01v8 of 2/0.5 then pulls GATE towards VIN, which turns the pass device off. VOUT then rises near the trip rate until the loop takes over, which it can at that rate. The clamp's bias is its own, a 1/20 lvt diode fed from IB by three 0.5/20 NMOS in series, because the amplifier's pfet_01v8 bias has no headroom at VIN = 1.0 V and ss_cold (``doc/failures/clamp-bias-starved-in-dip.md``). The soft start rises at 0.02 V/us to 0.03 V/us and does not trip it, and neither does any row's small signal. The figures come from ``signoff run`` of every configuration on the commit that added the clamp.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (tt, ss_cold, ff_hot)
     - With the monitor
     - With the clamp
     - Budget
   * - Peak in a dip to 1.0 V for 50 us, back in 1 us, 1 uA
     - 1.387, 1.326, 1.408 V
     - 1.2012, 1.2003, 1.2080 V
     - 1.32 V
   * - Peak in a dip to 1.0 V, 500 uA; to 1.3 V, 1 uA and 500 uA
     - 1.297 V at most (1.0 V)
     - 1.1999 V at most; 1.2224 V at most; 1.2579, 1.2679, 1.2644 V
     - 1.32 V
   * - Ground current at tt and 1 uA
     - 3.933 uA
     - 3.993 uA (the clamp's own 59.7 nA by ``clamp``)
     - 6 uA, and 0.1 uA for the clamp
   * - Phase margin, lowest over the four loads
     - 56.76, 59.78, 54.99 deg
     - 56.67, 59.60, 54.90 deg
     - 45 deg
   * - Gain margin, lowest over the four loads
     - 24.28, 25.99, 23.20 dB
     - 24.28, 25.99, 23.20 dB
     - 10 dB
   * - Undershoot, 5 uA to 50 uA
     - 38.11, 34.32, 41.72 mV
     - 38.25, 34.44, 41.88 mV
     - 150 mV
   * - Line-step peak, 500 uA
     - 1.2242, 1.2231, 1.2261 V
     - 1.2246, 1.2235, 1.2265 V
     - 1.32 V
   * - Start-up settling, 10 us ramp, 500 uA
     - 58.45, 78.06, 45.64 us
     - 58.49, 78.13, 45.62 us
     - 100 us
   * - Start-up peak, 10 us and 1 ms ramps
     - 1.1999, 1.1999, 1.1994 V and 1.2289, 1.2131, 1.2354 V
     - the same to 0.1 mV
     - 1.32 V
   * - ``mc`` output sigma and the model's
     - 3.78, 3.84, 3.71 mV and 4.00, 4.06, 3.93 mV
     - 4.33, 4.40, 4.27 mV and 4.28, 4.35, 4.22 mV
     - 6.666 mV
   * - Trimmed sigma by ``trim``, and the model's
     - 0.287, 0.280, 0.313 mV and 0.306, 0.341, 0.331 mV
     - 0.308, 0.341, 0.338 mV and 0.309, 0.351, 0.340 mV
     - 1 mV
   * - Core and macro LVS
     - 404 devices and 14 ports, 465 devices and 10 ports
     - 414 devices and 14 ports, 475 devices and 10 ports
     -

In a dip to 1.3 V the clamp does not trip, because VOUT stays near 1.20 V, and the peak is the line step's, the same to 0.1 mV on the schematic with and without the clamp. At 500 uA the load pulls the output down as fast as the pass device can lift it, so a dip to 1.0 V does not overshoot at all. The ``mc`` and model sigmas moved because the clamp's ten devices join the core's in Magic's order (the first of them is the fourth device of the extracted core in the cells file of that run), so each seed draws other values, as with the trim. The model still follows ``mc`` within 1.1% to 1.2%, and the faults are still caught: ``fault_pair_min_area`` at 9.19 mV, ``fault_trim_bit_order`` at 11.90 mV, ``fault_cc_to_gate`` at 33.3 deg and ``fault_pg_sense`` at -0.997.

At 500 uA the clamp trips as VOUT climbs back from the dip, and the output dips once more while the loop brings GATE back down from VIN. The time to be back within 2% then grows from 15.4 us, 43.0 us and 10.7 us to 24.5 us, 48.3 us and 18.4 us at tt, ss_cold and ff_hot (``brownout`` on the schematic with and without the clamp), which no row binds. A weaker pull-up shortens that and costs the bound at light load: at L = 2 um in place of 0.5 um the 1 uA peaks rose to 1.231 V, 1.225 V and 1.271 V with recoveries of 20.9 us, 45.4 us and 15.6 us at 500 uA, and at L = 5 um ff_hot reached 1.354 V. The limiter that follows needs the strong pull-up, since VOUT then rises at up to 5 V/us.

The clamp alone (``clamp`` with ``--schematic``, the bias cell into a copy of the amplifier's IB diode, ``make review``) draws 59.7 nA at tt, 42.2 nA at ss_cold and 86.7 nA at ff_hot at rest. TRIP then sits 24.7 mV, 17.8 mV and 33.5 mV below VIN, and the pull-up puts 0.80 pA, 0.59 pA and 1.67 pA into GATE, under the 0.15 nA that the plan allows any device on GATE. On a 0.3 V rise of VOUT it trips at 0.2 V/us at tt and ss_cold (17 uA and 36 uA into GATE) and at 0.3 V/us at ff_hot (5.5 uA, and 112 uA at 0.5 V/us), and it stays off at 0.1 V/us everywhere.

The drawn clamp sits right of the NMOS bank in the core, its PMOS in their own n-well and its NMOS in a p-tap ring beside the bank's, with the MIM over the bank's right end, its top plate on D. The core kept its size and ports (174.9 um by 112.7 um), and the macro its placement and LEF. The extraction puts 9.0 fF on D, 4.4 fF of it to VTOP beside the MIM, and 0.09 fF between TRIP and OUT, and OUT's wiring grew from 20.0 fF to 25.5 fF. The three fault patches of the core's layout script were remade on the new script.

``make crossings`` with the clamp met every row at the six crossings: VOUT 1.1993 V to 1.2003 V, ground current 4.82 uA at most, phase margin 54.4 deg or more (ff hot at 1.6 V, 1 uA), gain margin 23.4 dB or more, start-up within 71.4 us, a slow-ramp peak of 1.247 V at most, a line-step peak of 1.229 V at most, an undershoot of 45.2 mV at most, a bias current of 139 nA to 204 nA, every power-good row, and a dip peak of 1.279 V at most (ss cold with resistors and MIM low, 500 uA, dip to 1.3 V). The highest peak in a dip to 1.0 V was 1.268 V at that crossing and 1 uA. There the clamp did not trip, because VOUT rose at about 0.3 V/us with the MIM low, at the edge of its trip rate, and the loop alone held the peak, as a run that saved GATE showed. At the ss_cold corner, where the output without the clamp peaked at 1.326 V, it trips.

The trip rate rests on the ratio of the trip source to the copy of D's rest current, whose smallest devices, the nfet 1/2 pair in weak inversion, were estimated by hand at about 10% of current sigma (a threshold sigma near 3 mV against an n kT/q of about 36 mV). With the trip source 30% larger than drawn (``brownout`` on the schematic, 1 uA, dip to 1.0 V), the peak was 1.207 V, 1.210 V and 1.232 V at tt, ss_cold and ff_hot, and 1.261 V, 1.235 V and 1.289 V with it 60% larger. No mismatch run of ``brownout`` was made.


Review of the macro and the trim, and the plan to integrate
-----------------------------------------------------------

The landings that drew the pass device and the bias, assembled the macro with its LEF, and added the trim were read as an integrator would, by running CI whole on a clean clone with an empty HOME (1060 s, SIGNOFF PASS on bias, core, pass, macro and serldo), reading the configurations, the faults, the layout scripts and the LEF, and running cases on the three extracted leaves at tt, ss_cold and ff_hot: TRIM pins driven from the 1.2 V domain, and a short of VOUT after start-up. The plan gained its last part, which makes the trim pins safe at the domain's levels, adds a current limit and gives the integrator's views. The table keeps the findings that this landing closes. The current limit's findings stay with the current limit, which comes next.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix, and its state
     - Test or run, and what it printed
   * - TRIM pins at the domain's own levels. The register that holds the code sits in the 1.2 V domain, but each pin fed a minimum inverter on VIN. With TRIM0 to TRIM3 at 1.2 V and 1 uA, the ground current rose by 0.71 uA at tt and by 30.0 uA at ff_hot (34.5 uA against 4.6 uA), against 6 uA.
     - critical
     - Each pin reads high from 1.0 V to VIN through a level shifter with no DC path, at most 10 nA a pin at ff_hot, and with every pin low the middle tap stays connected before VOUT exists. Closed by ``serldo_trimin``, below.
     - ``trimpin`` in ``signoff run signoff/serldo.toml``, codes 0, 15 and 31 at the three corners: at most 0.001 nA a high pin and 0.000001 mV between pins at 1.2 V and at VIN, and a ground current of 4.92 uA at most with every pin high at either level. The same bench on the earlier top level, with the pins on the inverters, gave 0.21 uA a pin at tt and 8.2 uA a pin at ff_hot (45.8 uA of ground current) while the output moved by only 0.011 mV. ``startup`` and ``startup_peak_slow`` kept their figures.
   * - The trim's bit-order fault was aimed at the 40-seed trim bench, which a fault reruns at every corner, and CI grew to 1060 s.
     - minor
     - Step, monotonicity and span move to ``trimcode``, one transient a corner without mismatch, and the fault fails ``trim_monotonic`` there. The ``trim`` bench keeps the trimmed-sigma rows.
     - ``fault_trim_bit_order`` caught by trim_monotonic at -17.22 mV (-17.19 mV to -17.22 mV over the corners) in 129 s, where the trim bench had taken 490 s. The CI log prints each configuration's time and the whole: 1541 s on a clean clone of the commit that added the level shifters (serldo 1328 s, core 129 s), against 1877 s before. The aim of 15 minutes is not reached and stays in ``signoff/pending`` (``doc/attempts/ci-time.md``).
   * - The macro's wiring (GATE 52 fF, CC 162 fF, IB 97 fF) was simulated only at DC: ``macro_vout`` was an operating point, and every transient ran on the leaves' own extractions.
     - minor
     - The macro's row is the 5 uA to 50 uA load step on its flat extraction at every corner, printed only when VOUT before the step is within 25 mV of 1.20 V, so that a dead macro prints nothing and fails. Own limit 50 mV.
     - ``macro_undershoot`` in ``signoff run signoff/macro.toml``: 38.6 mV, 34.7 mV and 42.2 mV at tt, ss_cold and ff_hot, against 38.2 mV, 34.4 mV and 41.9 mV on the leaves' own extractions, with VOUT at 1.1999 V to 1.2000 V before the step.
   * - ``.ci/run`` installed Python packages with pip into whatever ``python3`` came first on PATH. With a bare PATH and an empty HOME the system Python is externally managed and refused, and CI failed before any check.
     - minor
     - ``.ci/run`` installs into a virtual environment of its own under ``build/venv``.
     - ``.ci/run`` on a clean clone under ``env -i`` with a bare PATH, an empty HOME and CI=true.
   * - The committed LEF did not say that ``layout/serldo.py`` writes it.
     - minor
     - Its first line names the script and ``make lef``.
     - Reading ``lef/serldo.lef``, which the macro's configuration holds against the one that ``make gds`` builds.
   * - Any current into GATE is an offset: the amplifier's Gm is about 3 uS at ff_hot, so 1 nA into GATE is 0.67 mV at VOUT, and a common shift leaves the trimmed sigma unchanged, so no row would see it.
     - major
     - The worst trimmed error over the 40 seeds becomes a row of at most 3 mV at every corner. The bound of 0.15 nA into GATE for the limiter's pull-up comes with the current limit. The overshoot clamp puts 0.59 pA to 1.67 pA into GATE at rest.
     - ``trim_worst_error`` in ``signoff run signoff/serldo.toml``: 0.54 mV, 0.65 mV and 1.09 mV at tt, ss_cold and ff_hot.
   * - After VIN falls to 0 V in 1 us, charge on ``armed`` can raise PG before VOUT is valid, which the datasheet ruled out.
     - major
     - PG's start-up figures say from a discharged start, with a warning.
     - No run; documents only.

The TRIM pins' level shifters
-----------------------------

``serldo_trimin`` is a fifth drawn leaf, placed last in ``serldo`` and in the model's ramp deck, between the TRIM pins and the core's trim ports. Each pin has a cross-coupled pfet_01v8 pair on VIN (0.42/4), pulled down by an nfet_01v8 of 1/0.5 on the pin and another on the pin's inverse, which an inverter on VOUT (0.42/1 both) makes. Whichever side is low holds its PMOS off, so there is no DC path in either state, and the core's own inverters on VIN now see only 0 V or VIN. An NMOS keeper (0.42/1) makes the latch a full inverter on the output's side, so that while VIN rises with VOUT absent the output stays low and the middle code is selected. The figures come from ``signoff run`` of every configuration on the commit that added the shifters.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (tt, ss_cold, ff_hot)
     - With the level shifters
     - Budget
   * - Current a pin, the shifters alone, pins at 0 V, 1.2 V or VIN
     - 0.0076, 0.0068, 0.0185 nA
     - 10 nA
   * - Ground current a high pin in the regulator, codes 0, 15 and 31
     - 0.0003, 0.0002, 0.0010 nA at most
     - 10 nA
   * - Ground current at 1 uA, every pin low, at 1.2 V, at VIN
     - 3.993, 3.991, 3.991 uA at tt; 4.907, 4.923, 4.923 uA at ff_hot
     - 6 uA
   * - Rising and falling trip points of a pin, no mismatch
     - 0.727 and 0.417 V; 0.740 and 0.363 V; 0.704 and 0.446 V (0.792 and 0.359 V at ss_cold and 1.95 V)
     - below 1.0 V, above 0.3 V
   * - Trip points, mean plus and less 3 sigma, 40 seeds, ss_cold at 1.6 V and 1.95 V
     - 0.810 V at most, 0.341 V at least
     - below 1.0 V, above 0.3 V
   * - Highest output while VIN rises with VOUT absent, 10 us and 1 ms ramps
     - 0.071, 0.086, 0.053 V (0.088 V at ss_cold and 1.95 V)
     - 0.3 V
   * - Core and macro LVS
     - 414 devices and 14 ports; 510 devices and 10 ports
     -

The shifters are 40.1 um by 18.8 um, DRC- and LVS-clean alone (35 devices and 13 ports), with 121 fF of wiring. They sit in the macro below the VIN rail above the core's divider, where there was room beside the bias, so the macro kept its size. TRIM0 to TRIM4 now leave the top edge above them at a pitch of 7.2 um to 7.4 um, and their outputs reach the core's trim ports by five met3 lines. Every locked row and every earlier own row kept its figure at the digits of the overshoot clamp's table above, the ``mc`` and model sigmas included, except the start-up settling at ss_cold, 78.11 us against 78.13 us. The ``mc`` draws are unchanged because the shifters' devices come after every other leaf's in each deck, as the device-order test holds with fixtures remade from the new decks. The falling trip point is 32 mV lower on the extraction than on the schematic at ss_cold (0.363 V against 0.395 V), and with mismatch it keeps 41 mV above 0.3 V.

The trim's step, monotonicity and span come from ``trimcode``, which counts the pins through the 32 codes at 1.2 V in one transient at 100 uA. The first version read each code after 20 us and gave a smallest step of -1.03 mV at tt, because the sweep began with a fall of 16.8 mV that the load discharges at only 0.1 mV/us and the loop settles with a time constant of about 10 us (``doc/failures/trimcode-unsettled-windows.md``). Code 0 is now set 250 us before the sweep and each code held for 80 us, and the figures agree with the earlier separate runs within 0.005 mV. ``mc`` and the trim procedure now step the transient at 1 us instead of 0.1 us, which read the settled output within 0.1 uV of the finer step on a seed at ss_cold, and ``mc`` gave the same sigmas to the digits that the report prints. The model's runs at the trim's conditions are fine ramps alone over the span of the same seed's fine ramp at the corner, since a seed's crossings move by under 0.6 mV between the two conditions. The model's output sigmas kept their figures, and its divider-ratio term moved by up to 0.08 mV (at ss_cold) and its mean step by 0.003 mV, because the tap is read with the amplifier near balance, where the input pair's gate current through the divider shifts the read by a few parts in 10^5 with any change to the deck (``doc/failures/model-tap-read-state.md``). Its trimmed sigma is now 0.307 mV, 0.345 mV and 0.347 mV against the bench's 0.308 mV, 0.341 mV and 0.338 mV. The 22% gap at ss_cold that the review noted came mostly from that draw of 40 seeds, and the model's drift term still errs high by 25% to 30% (``doc/failures/model-trimmed-sigma-high.md``).
