# The hold capacitor's tie stopped short of the ring

## Seen
Magic's full DRC and KLayout's DRC reported met1.2 beside the hold capacitor XMN5, where its source and drain are tied to the NMOS ring.

## Cause
The tie's met1 was drawn to the ring's inner edge, but the ring's met1 is centred on its tap and ends 0.06 um inside that edge.

## Fix
The tie reaches the middle of the ring's tap strip.
