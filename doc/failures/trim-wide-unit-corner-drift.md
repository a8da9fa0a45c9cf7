# The wide trim units' step moved with the corner

## Seen
With the step in single 5.73 um res_high_po units (269.6 Ohm, l = 3.47 um), the `trim` bench on the schematic gave a largest step of 1.091 mV at tt but 1.109 mV at ss_cold, over the trim_step row's 1.1 mV. The mean step, 1.079 mV against 1.063 mV, was 1.6% larger at ss_cold than at tt.

## Cause
A step is a trim unit over the resistance below the tap, which is mostly the main legs' 0.69 um units. The kit widens every res_high_po body by 0.011 um at ss (and narrows it at ff). That is 1.6% of a 0.69 um unit and 0.2% of a 5.73 um one, so the main legs fell by 1.4% more than the step did. The wide unit's head, 22% of its resistance with no temperature coefficient in the kit's model, added 0.35% at -20 C. By hand the step spread by about 3.5% between ss_cold and ff_hot, while the largest step at ss_cold (at most 1.1 mV) and the 15 steps up at ff_hot (at least 16 mV) leave room for 3.1%, even with steps graded to be equal.

## Fix
Each step is eight 0.69 um units of 2157 Ohm (l = 3.46 um) in parallel, the width of the main legs, so the width shift cancels and the heads are 19% of a step. The largest step is then 1.092 mV at tt, 1.094 mV at ss_cold and 1.089 mV at ff_hot, and the 15 steps up reach 16.14 mV to 16.21 mV (`trim` on the schematic at the three corners).
