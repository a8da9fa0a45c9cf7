# Bias start-up switch leaked 209 nA at ff_hot

## Seen
The block's own current at ff_hot was 878 nA against 669 nA expected.

## Cause
The start-up switch was a pfet_01v8_lvt at L = 0.35 um. With VSG = 0 it still conducts about 209 nA at ff and 85 C.

## Fix
The switch is L = 1 um, which leaves 2.3 nA of static start-up current at ff_hot.
