# A narrow psdm gap beside the divider's ring

## Seen
KLayout's DRC reported psdm.1 on all four sides of the divider, between the resistors' psdm and the psdm of the p-tap ring around them. Magic reported nothing there.

## Cause
The resistors' psdm ended 0.11 um outside their poly, as in the kit's own generator, and the ring's psdm began 0.475 um further out. The 0.365 um gap between two pieces of one implant is under the 0.38 um rule.

## Fix
The resistors' psdm now reaches the ring (`draw_resistor_implants` takes the ring's distance), so the two pieces merge.
