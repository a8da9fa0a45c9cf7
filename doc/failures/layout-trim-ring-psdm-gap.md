# A narrow psdm gap above the narrow trim field

## Seen
With the tap select's gate contacts 0.5 um above the top of the trim field, KLayout's DRC reported psdm.1 (0.38 um) between the field's psdm and the psdm of the p-tap ring above it. Magic reported nothing there.

## Cause
The ring stood 0.6 um above the gate contacts, so 1.1 um above the field's poly. The field's psdm reaches 0.6 um beyond its poly, and the ring's own psdm began 0.125 um inside the ring, which left 0.375 um between two pieces of one implant.

## Fix
The select's gate lines now end level with the top of the field, still 1.6 um clear of the first band's taps, and the ring stands 0.6 um above both, so the two pieces of psdm meet as they do on the other three sides.
