# A stacked via2 and via3 left too little met3

## Seen
The first drawing of the core's SENSE pin failed met3 minimum area in both DRC decks: KLayout reported m3.6 and Magic met3.6 (0.24 um2), at the foot of the new met4 trunk on the divider's bottom link.

## Cause
SENSE goes from the met2 link straight up to its met4 trunk, with via3 stacked on via2 and no met3 track between them. The met3 there was only the two vias' 0.4 um square pads, 0.16 um2.

## Fix
The met3 under the stack is stretched to 0.4 um by 0.7 um (0.28 um2). The bias cell's IBPG pin, drawn the same way on the drain of XM6, got the same pad before its first run.
