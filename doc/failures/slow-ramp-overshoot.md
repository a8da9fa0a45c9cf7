# VOUT followed a slow supply ramp to 1.31 V

## Seen
`startup` with a 1 ms ramp to 1.6 V peaked at 1.291 V at ss_cold, and at 1.312 V at ss, -20 C with resistors and MIM low (`make crossings`). The 10 us ramp of the specification peaked at the settled output.

## Cause
The hold on GATE is released once the amplifier's own bias flows, near VIN = 1.0 V. The PMOS mirror (pfet_01v8, |Vth| near 1.05 V at ss_cold) could not carry the sinks' current until VIN reached about 1.35 V, so in between only the NMOS side acted on GATE, which it pulled down. The pass device stayed on and VOUT tracked VIN. On the fast ramp VIN crosses that window in about 1.5 us, while Cc still limits the rise of VOUT.

## Fix
The mirror devices are pfet_01v8_lvt, so the mirror conducts from VIN near 1.0 V, and its cascode bias diode was narrowed to keep the mirror saturated. The slow-ramp peak is now 1.235 V or less at the three corners and 1.246 V or less at the crossings, and the project row `startup_peak_slow` holds it under 1.32 V. The output sigma did not grow (3.85 mV to 4.05 mV).
