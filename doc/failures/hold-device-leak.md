# Hold device leaked into the amplifier output

## Seen
`reg` at ff_hot with 100 uA gave 1.1507 V (schematic, first cut of `serldo_ea`, ideal 150 nA in place of the bias). FB sat 21 mV below VREF at every load.

## Cause
The output hold device was a pfet_01v8_lvt (W = 1 um, L = 0.5 um). Its release node was pulled down by a quarter-unit NMOS copy, so it settled 33 mV below VIN. At ff_hot the lvt device then conducted 56 nA into OUT, which the output cascode had to sink, and that imbalance of the folded cascode reads as 25 mV of input offset.

## Fix
The release node has no pull-down, so the hold device sees VSG = 0 once IB flows. The hold device is a pfet_01v8 at the pass device's L (0.18 um), which turns on with the pass device and leaks 0.3 nA at ff_hot. The output now sits within 1.7 mV of 1.20 V at every corner.
