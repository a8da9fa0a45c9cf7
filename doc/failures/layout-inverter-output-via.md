# A via on a short device's contact broke met1 spacing

## Seen
The first drawing of the trim pin inverters failed met1 spacing in both DRC decks: KLayout reported m1.2 at ten places and Magic met1.2 at 40 edges, at the output of every inverter.

## Cause
The inverters' transistors are 0.15 um long, so the two contact rows of each device are only 0.15 um apart. The via1 that takes an output up to its track has a met1 pad 0.32 um tall, 0.03 um taller than the contact row. Centred on the row, the pad came within 0.135 um of the source row's met1.

## Fix
Each output's met1 now runs 0.32 um further, away from the gate, and the via stands on that extension. Both decks were clean on the core afterwards.
