# Trapezoidal integration faked an early bias arrival

## Seen
`bias` showed IB ringing by 8% during the supply ramp, which could count as an early arrival.

## Cause
Trapezoidal integration rings on the stiff nodes of the reference during the fast ramp.

## Fix
The bench uses Gear integration (`.option method=gear`).
