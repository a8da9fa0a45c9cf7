# Tap ring corners left a met1 notch

## Seen
Magic's full DRC of the first drawn core reported met1.2 (spacing under 0.14 um) at every corner of every tap ring, 76 edges in all.

## Cause
Each side of a ring is a tap strip with its own centred met1. The side strips stop at the ring's inner edge, so their met1 ended 0.06 um short of the met1 of the top and bottom strips, which leaves a notch narrower than the spacing rule.

## Fix
`Drawing.ring` fills each corner square with met1, and strips that abut a ring from inside carry their met1 onto the ring's (`reach`). Both DRC decks then reported no error on the rings.
