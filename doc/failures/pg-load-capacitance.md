# Power-good fell too slowly with large loads

## Seen
With the comparator's loads at 2/16 (diodes) and 2.4/16 (cross-coupled), and the output stage's half copies at 1/16, PG fell 5.2 us after SENSE stepped 28 mV below REF at tt and 5.6 us at ss_cold (the comparator alone on its schematic, 80 nA of bias). That step is the 50 mV fall below the falling threshold at VOUT, and the monitor must answer it within 5 us.

## Cause
Each load node carried the gates of a diode, a cross-coupled device, an output copy and a hold device, about 0.6 pF, which 40 nA a side slews at 0.07 V/us. The latch moves each node by about 0.3 V before it flips.

## Fix
The loads are 1/8 and 1.3/8 and the output copies 0.5/8, a quarter of the gate area, and PG now falls within 2.2 us to 2.4 us on the same bench. The loads' share of the offset grew, so the threshold's sigma at SENSE went from 1.8 mV to 2.7 mV, which still puts three sigma at about 14 mV of VOUT inside the 1.04 V to 1.10 V window.
