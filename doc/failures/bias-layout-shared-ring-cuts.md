# Cuts of two rings on one shared side

## Seen
Both DRC decks failed the first drawing of `serldo_bias` along the side that the NMOS ring shares with the resistors' ring: licon.2 and mcon.2 spacing (115 and 216 edges in Magic), with licon.1 and mcon.1 widths where cuts partly overlapped.

## Cause
Both rings were drawn whole, so the shared side was drawn twice. Each ring centres its cuts on its own length, and the two sides differ in length, so the two rows of cuts fell at different places on the same tap.

## Fix
The NMOS ring is drawn by `ring_beside`, which leaves out its left side and starts its top and bottom strips at the shared side, with their met1 carried onto it. Both decks are clean on the cell.
