# PG's own edge kicked VREF through the leaf's port trunks

## Seen
On the first drawing of serldo_pg, the kick of PG's rising edge on the amplifier's input (VREF less FB, doubled to the output) was 2.15 mV at ff_hot and 2.04 mV at tt (`pg`, extracted leaves), against 2 mV. On the schematic it had been 0.04 mV.

## Cause
The port trunks ran IB, SENSE, REF and PG from left to right at a 2.5 um pitch, so PG's full swing ran beside REF for the trunk's whole height, 1.2 fF. In the channel between the rings REF's track also lay next to the drain tracks d1 and d2 (1.1 fF together). VREF sits behind 50 kOhm, and 2 fC there is about 2 mV at the output.

## Fix
The trunks run PG, IB, SENSE and REF, so PG is 7.5 um from REF, and REF's track in the channel lies next to the ring with SENSE between it and the drains. PG to REF fell to 0.16 fF and d1 to REF to 0.13 fF, and the kick to 0.57 mV at most.
