# Off-grid switch strips in the narrow trim field

## Seen
The first drawing of the trim string in 0.69 um units failed KLayout's DRC with x.1b (off-grid vertex) on diff, poly, nsdm, met1 to met3 and the vias, all in the tap select. Magic reported nothing.

## Cause
A switch strip sits midway between its two inputs, and a tap stands on the middle of its head plate. Both were taken as the integer mean of two coordinates, which lands on an odd nanometre whenever the two differ by an odd amount. The strips' diffusion and gate lines, the contacts and the vias were then drawn about off-grid centres.

## Fix
The middle of a head plate and every strip's centre are rounded down to 10 nm before anything is drawn about them, so every edge built from them stays on the 5 nm grid. Both decks were clean on the core afterwards.
