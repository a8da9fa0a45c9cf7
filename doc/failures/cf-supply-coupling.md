# Direct Cf tied GATE to VOUT on supply steps

## Seen
A supply step from 1.6 V to 1.95 V with a 1 us edge at ss_cold and 500 uA took VOUT to 1.419 V (+219 mV), and the step back to 1.099 V. A dip below dropout with a 1 us recovery gave 1.466 V at ff_hot and 1 uA. Supply rejection at 10 kHz was 18.1 dB with Cf and 39.3 dB without it. These cases came from a second review of the circuit with scratch decks, and now from `line` and `brownout`.

## Cause
Cf (1.6 pF, VOUT to GATE) damped the inner loop through Cc and the cascode, but it also held GATE to VOUT while the pass device's own capacitance to VIN is only about 0.3 pF. Most of a supply step then appeared as VSG, and the amplifier's few hundred nA had to slew Cf as well.

## Fix
Cf is gone. A series 200 kOhm and 2 pF from GATE to VIN makes GATE resistive above 0.4 MHz, which turns the inner loop into one integrator at 100 uA to 500 uA, and it returns to VIN, so GATE follows supply steps. Cc grew from 6 pF to 8.7 pF to keep the margin at 1 uA. `line` now gives +18 mV at most, supply rejection is 34.3 dB or more, phase margin 55.6 deg or more, and a project row holds the line-step peak at 1.32 V. The dip below dropout still overshoots (1.396 V at ff_hot, 1 uA) and is listed in `signoff/pending`.
