# The code sweep read unsettled outputs

## Seen
The first `trimcode` deck stepped TRIM0 to TRIM4 through codes 0 to 31 every 20 us at 100 uA, starting from the middle code held through the start-up. At tt it gave a smallest step of -1.03 mV and a span down of 14.4 mV, where 32 separate 200 us runs had given 1.033 mV and 16.78 mV. With 40 us windows the smallest step was still 0.999 mV at ss_cold.

## Cause
The sweep began with a fall of 16.8 mV from code 16 to code 0, and VOUT can fall only as fast as the load discharges the 1 nF, 0.1 mV/us at 100 uA, so code 0 was read 10 mV high. Every later step rises, and the loop at 100 uA settles with a time constant of about 10 us, so a 20 us window leaves 13% of each step and a 40 us window 2%, carried into the next reading.

## Fix
Code 0 is set at 100 us, 250 us before the sweep, and each code is held for 80 us. The step, monotonicity and spans then agree with the separate runs within 0.005 mV at the three corners, in one transient of 2.9 ms a corner.
