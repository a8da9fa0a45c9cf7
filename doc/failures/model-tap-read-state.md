# Divider tap read differed between two runs of one sample

## Seen
The model's first run at tt stopped on its own check: the divider tap read 0.500014 in the coarse run and 0.499987 in the fine run of the same nominal sample, with no mismatch on.

## Cause
The tap was read with FB undriven but with INP already at the first level of that run's ramp, so the amplifier sat against a different rail in each run. The pair's gate current through the divider's 150 kOhm moved the tap by about 16 uV, about a tenth of the divider's own spread.

## Fix
During the tap read both drive sources sit at 0.6 V (the parameter `drive_on` is 0), as in the closed loop, and the ramp is switched in by `alterparam` before the next `reset`. The tap now reads the same in every run of a sample, and the model still stops if it does not.
