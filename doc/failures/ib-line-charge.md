# Amplifier waited 20 us for its own bias line

## Seen
`startup` at ss_cold settled at 82.3 us, and VOUT only reached 0.6 V at 45.5 us. The output hold was released about 23 us into the run, although `serldo_bias` delivered IB by VIN = 0.78 V, near 5 us.

## Cause
With the NMOS units stacked for matching, the gates on the IB line add up to about 850 um2, several pF. IB alone (122 nA at ss_cold) needs tens of microseconds to bring that line to its operating voltage, and the amplifier's own bias, and so the release of the hold, waits for it.

## Fix
A small pfet_01v8 (0.42/2) from VIN to IB, gated by the hold node, adds a few hundred nA while OUT is held and sees VSG = 0 once the hold is released. The hold now releases about 3 us after IB arrives, and `startup` settles at 59.6 us at ss_cold.
