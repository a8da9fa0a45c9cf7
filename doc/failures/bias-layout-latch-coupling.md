# Trunk coupling delayed the latch on a fast ramp

## Seen
In the first drawing of `serldo_bias`, `bias` on the extracted cell with the 10 us ramp gave IB at 1.10 V of VIN at ss_cold, against 0.90 V on the schematic (0.86 V against 0.75 V at tt). During the ramp, `running` rose above `start`, so the latch came up nearer its run state.

## Cause
The met4 trunks ran 0.8 um apart over the whole height of the transistors, with `start` between `pbias` and `nbias` and `running` beside `pbias`. The extraction gave 11.8 fF from `start` to `nbias`, 10.5 fF from `start` to `pbias` and 7.5 fF from `running` to `pbias`. While VIN rises, `pbias` follows it and `nbias` stays low, so these couplings lift `running` and hold `start` down.

## Fix
The trunks are 1.2 um apart, with `start` at one end beside `pbias` only and `running` at the other beside VSS. The well's rows sit at its bottom, next to the NMOS ring, which shortens the trunks that reach the well by about 35 um, and in the channel under the latch `running` lies between `nbias` and VSS. The extraction now gives 2.7 fF from `start` to `nbias` and 1.0 fF from `running` to `pbias`, and IB arrives at 0.97 V at ss_cold (0.90 V on the schematic), 0.79 V at tt and 0.67 V at ff_hot.
