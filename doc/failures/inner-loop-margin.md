# Inner loop through Cc had almost no phase margin

## Seen
With the loop broken at the pass gate, `loop` gave 3 deg to 24 deg of phase margin at tt, ss_cold and ff_hot, falling with load (3 deg at 500 uA, unity crossing near 1.7 MHz). Broken between VOUT and VTOP, as first planned, the same circuit gave about 90 deg. The loop gain at the divider break also showed a resonance near 1 MHz.

## Cause
Cc returns through the output-side cascode, so a second loop (VOUT, Cc, CC, cascode, GATE, pass device) runs beside the main one. Above gmc/Cc (about 100 kHz) CC follows VOUT, and this loop is two integrators, gmc/(s C_GATE) and gm2/(s CL), with nothing to add phase. A break at VTOP does not cut it, so that bench could not see it. The band between beta gm1/Cc and gmc/Cc, in which the loop behaves as one integrator, was also only a factor of two wide.

## Fix
A 1.6 pF MIM capacitor (Cf) from VOUT to GATE first added a zero near gmc/Cf and damped the inner loop. It was later replaced by a series RC from GATE to VIN (see the note on Cf and supply steps). The input pair moved to L = 20 um (moderate inversion, gm/ID near 12) and the cascodes to 300 nA each, which widens that band to about 8. `loop` now breaks at both places and reports the lowest margin over every unity crossing, and phase margin is 55 deg or more at every corner and load.
