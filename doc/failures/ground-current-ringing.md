# Ground current alternated on the extracted core

## Seen
With the drawn core, `reg` printed a ground current of 3.56 uA at tt and 1 uA, against 3.76 uA on the schematic, and other supplies and loads gave 3.50 uA to 3.79 uA. VOUT and V(GATE) were steady to 10 uV.

## Cause
The current of the ground source alternated between 3.560 uA and 3.968 uA from one 0.1 us step to the next for the whole transient, while every node voltage stayed still. This is the trapezoidal rule ringing in the current of the extracted capacitors to VSS (the pair's well alone has 0.12 pF to the substrate). The bench read the last point only, so it took one of the two values.

## Fix
`reg` averages the ground current over the last 50 us. It then reads 3.7637 uA on the extracted core at tt and 1 uA.
