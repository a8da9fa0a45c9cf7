# Output sigma under mismatch had 5% margin at ss_cold

## Seen
`mc` gave an output sigma of 5.49 mV at tt and 6.31 mV at ss_cold (40 samples, schematic), against 6.666 mV.

## Cause
Moving the input pair into moderate inversion halved gm1, so the folding sinks (gm/ID near 16 at W = 2.5 um, L = 20 um) and the PMOS mirror were referred to the input with twice their earlier weight. The sinks were the largest term, about 1.6 mV at the input.

## Fix
Every NMOS unit of the amplifier is two 2.5/20 devices in series (L = 40 um, 100 um2). This lowers the sinks' gm/ID to about 11 and doubles their area. The output sigma fell to 4.38 mV at tt, 5.45 mV at ss_cold and 4.12 mV at ff_hot, and to 3.8 mV to 4.1 mV once the PMOS mirror was kept in saturation. The cascode bias diode is stacked in the same way, to keep the sinks 0.13 V or more above saturation.
