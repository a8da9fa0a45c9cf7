# FB's crossing met the pair's FB track

## Seen
Both DRC decks reported met3 spacing (0.29 um against 0.30 um) in the trunk column, between the met3 that brings FB from the divider across the amplifier and a track in the channel above the input pair.

## Cause
FB's crossing was placed at a fixed height over the cascode mirror row, which happened to lie 0.69 um from the FB track of the pair's upper channel. The crossing runs left of the pair's trunks, where those tracks also run.

## Fix
The crossing is placed midway between the pair's upper channel and the top of the mirror row, and the script asserts that it stays inside the row.
