# PMOS mirror ran out of headroom under VIN

## Seen
`loop` at ff_hot with 1 uA gave a DC loop gain of 49 dB, against 80 dB or more at the other corners. The PMOS cascode of the output side had 0.18 V across it with a VSD sat of 0.125 V, and the mirror device below it sat in triode. At ss_cold the mirror had only 0.047 V across it.

## Cause
At ff_hot, 1.95 V and 1 uA the pass device needs only 0.37 V of VSG, so GATE sits 0.37 V under VIN and the mirror and its cascode must share that. The mirror (5/20 at 300 nA, VSD sat 0.22 V) and a single-diode cascode bias left too little for the cascode, and the same bias starved the mirror at ss_cold.

## Fix
The mirror is two 5/20 a side (VSD sat 0.16 V), the cascodes are 8/4, and the cascode bias is a stacked 1/20 diode. Every device of the stack was then saturated at the three corners, and the DC loop gain was 67 dB or more at every corner and load. The later move of the mirror to lvt (see the slow-ramp note) raised its VSD sat to 0.21 V at ff_hot, which brings the DC loop gain there back to 55.5 dB at 1 uA.
