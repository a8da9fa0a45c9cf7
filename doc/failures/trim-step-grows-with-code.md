# The trim's largest step reached 1.1 mV

## Seen
The first trim string, 32 units of 271.9 Ohm (l = 3.51 um), was sized for a 1.073 mV step. The `trim` bench on the schematic at tt gave steps from 1.04 mV at code 0 to 1.10 mV at code 31 (1.1002 mV by hand from the kit's resistor model), on the limit of the trim_step row.

## Cause
The sizing took the step as proportional to VOUT. A step moves the tap by one unit of the resistance below it, so it goes as VOUT squared over VREF times the string, and over the ±16 mV range the steps spread by 5.6%, twice the first estimate. The largest step falls at the top code, where the 15 steps up must still reach +16 mV.

## Fix
Steps of 269.6 Ohm put the largest step at 1.091 mV and the 15 steps up at +16.16 mV at tt, about 0.9% inside each limit. The steps then run from 1.035 mV to 1.091 mV (`trim` at tt on the schematic). How the step was then drawn is in the note on the wide trim units.
