# The MIM's met4 top plate added a false capacitance across Cc

## Seen
The first drawn serldo_pass extracted 381 fF from CC to VOUT beside the four Cc devices, and 90 fF from the snubber's node to VIN beside its MIM, so the simulated Cc was 4.4% above its drawn 8.7 pF.

## Cause
Each MIM unit had a full met4 plate over its capm, joined to it by a full via3 array. Magic's technology file keeps the capm on a plane of its own, so the extraction counts the met4 plate against the met3 bottom plate as if nothing lay between them. In silicon the capm, on the same net as the met4, shields the two.

## Fix
The MIM unit in `layout/draw.py` reaches its capm through a met4 frame and three strips across it, each over one row of via3. The extraction then gives 97 fF from CC to VOUT, most of it the met4 that joins the units and carries CC to the cell's edge over the VOUT plate, and 19 fF on the snubber. Both DRC decks and the LVS stayed clean.
