# The VOUT point broke the wide met3 spacing

## Seen
Both DRC decks failed the first drawn serldo_pass above the pass device. Magic reported met3.3d on six edges and KLayout reported m3.3cd, between the met3 that takes the drains down to the Cc plate and the VIN strap along the top edge.

## Cause
The drains' met3, which also carries the second VOUT point, ended 0.3 um below the VIN strap, the spacing of narrow met3. Both shapes are wider than 3 um, and met3 that wide needs 0.4 um.

## Fix
The drains' met3 ends 0.5 um below the strap (`SENSE_GAP` in the layout script). Both decks were clean on the cell afterwards.
