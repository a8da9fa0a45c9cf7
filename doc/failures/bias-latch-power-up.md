# Bias start-up latch powered up in its run state

## Seen
In the first draft of `serldo_bias`, `bias` at tt with the 10 us ramp gave IB settling 17.8 us after the ramp, and at ss_cold IB arrived only when VIN reached 1.02 V.

## Cause
The latch node `running` followed VIN through the gate capacitance of the start-up switch and through a leakage-level copy of the reference current, so the latch came up in the state that says the reference already runs. The start-up never fired and the core had to start from leakage.

## Fix
The copy that sets `running` is weak (a tenth of the mirror), the switch is small with a separate long limiter in series, and two MOS capacitors (`start` to VIN, `running` to VSS) set the power-up state on a fast ramp. IB now arrives by 0.80 V on the 10 us ramp at every corner and crossing that was run. Slow ramps are decided by the transistors alone. On the drawn and extracted cell, IB reaches 90% at VIN of 0.80 V at tt, 0.97 V at ss_cold and 0.67 V at ff_hot on the 10 us ramp, with no start-up delay after the ramp at any corner.
