# Operating point found the bias half on

## Seen
An operating point of `serldo_bias` found `start` at 0.5 V and about 0.5 uA of extra current. In the regulator the same happened at ss_cold in `loop` and `psrr`, where IB came out at 720 nA and the loop gain at -44 dB to -90 dB. Having no unity crossing, `loop` then printed its starting value of 999 deg as the phase margin, and the pm row counted it as met.

## Cause
The start-up latch has a third, metastable equilibrium, and the operating-point solver can land on it. A transient from that point, nudged by 1 nA, falls into the running state, so it is not a state that the circuit holds.

## Fix
The benches that need an operating point (`loop`, `psrr`) give the latch its running state with `.nodeset` and print the bias current, and `loop` prints no margin unless that current lies between 75 nA and 500 nA. Every other figure is read at the end of a transient.
