# Load-step bench drove the output to -3.3 V

## Seen
`step` at ss_cold reported an undershoot of 13 mV with the output still 45 mV low before the step, because the output started the transient at -3.3 V.

## Cause
The PWL load current was 5 uA from t = 0, while VIN was still 0 V. The ideal source pulled 5 uA through the divider and the junctions, and the output took 150 us to climb back.

## Fix
The load current now rises from 0 with the supply ramp (0 to 5 uA over the first 10 us).
