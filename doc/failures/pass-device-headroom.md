# Pass device needed the gate below the amplifier's floor

## Seen
A DC sweep of the first pass device (pfet_01v8, W = 120 um, L = 0.25 um) at ss_cold with 0.4 V across it needed GATE at 0.42 V for 500 uA. The amplifier's output floor (sink plus cascode) is about 0.35 V there, so the loop would have lost gain at full load.

## Cause
pfet_01v8 at L = 0.25 um has |Vth| near 0.95 V at ss and -20 C. Widening alone helps little, because the overdrive falls only as the square root of W.

## Fix
The pass device is W = 160 um, L = 0.18 um (16 fingers). The shorter L lowers |Vth| by about 0.1 V. GATE now sits at 0.53 V at ss_cold, 1.6 V and 500 uA, which leaves 0.24 V of cascode margin, and the device leaks 3 nA at ff_hot with VSG = 0.
