# Facing gate contacts broke the npc spacing

## Seen
KLayout's DRC reported npc.2 (npc spacing under 0.27 um) in the first test row of the drawing functions, between two small devices shaped as XMH and XMK, whose gate contacts faced each other.

## Cause
Two neighbouring slots with their gate contacts on the sides that face each other were placed 1.21 um apart, the poly spacing between two 0.5 um heads. Each head's npc reaches 0.52 um from its diffusion, so the two npc areas were only 0.17 um apart.

## Fix
`place_row` puts slots whose contacts face each other 1.32 um apart. Both DRC decks were clean on the row afterwards.
