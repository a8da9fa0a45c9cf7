# Supply rejection at 10 kHz (stretch row psrr)

The stretch row asks for 30 dB at 10 kHz and 500 uA. With Cf (1.6 pF from VOUT to GATE) the circuit gave 18.1 dB at ss_cold, 19.1 dB at tt and 20.2 dB at ff_hot (`psrr`, schematic).

## Attempt 1: capacitor from GATE to VIN

A MIM capacitor from VIN to GATE should make GATE follow supply ripple and so hold VSG of the pass device. It was tried at 2 pF (32 um x 32 um) and 4 pF (45 um x 45 um) with `signoff sim` of `psrr`, `loop`, `step` and `startup` at the three corners.

| Cvin | psrr, worst | pm, worst | undershoot, worst | startup_settle, worst |
|---|---|---|---|---|
| none | 18.1 dB | 54.1 deg | 38.5 mV | 59.6 us |
| 2 pF | 17.7 dB | 41.3 deg (fails) | 67.2 mV | 70.3 us |
| 4 pF | 17.4 dB | 35.5 deg (fails) | 91.8 mV | 80.7 us |

Supply rejection fell instead of rising, because the extra gate capacitance lowers the loop gain at 10 kHz more than it helps GATE track VIN, and the phase margin at 1 uA fell below 45 deg. The capacitor was not kept.

## Attempt 2: damping returned to VIN instead of VOUT

Cf was removed and a series 200 kOhm and 2 pF from GATE to VIN took over the damping of the inner loop, with Cc raised from 6 pF to 8.7 pF. Supply rejection at 10 kHz and 500 uA is now 34.3 dB at ss_cold, 35.2 dB at tt and 34.8 dB at ff_hot (`signoff run`, schematic), so the stretch row is met. Phase margin stays at 55.6 deg or more.
