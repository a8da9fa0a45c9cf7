# The macro's first rails broke met1 spacing

## Seen
The first macro failed DRC in both decks: Magic reported met1.3a (18 places along the top edge of the VSS rail) and met1.2 (3 places), and KLayout reported m1.2 at the core's VIN ring.

## Cause
The VSS rail was drawn in met1 3 um tall, which makes it wide metal, and every met1 shape of the leaves within 0.28 um of it then needs the wide spacing. The VIN risers put a via1 with its own met1 pad on the core's ring strip, and the pad stood 15 nm out of the 0.29 um strip, next to the ring's drop to the VIN label.

## Fix
The VSS rail's met1 is 2 um tall, under the wide-metal width, and the VSS pin is the met3 above it. The VIN risers put only the via1 cut on the ring strip, whose met1 encloses it. Both decks were clean on the macro afterwards.
