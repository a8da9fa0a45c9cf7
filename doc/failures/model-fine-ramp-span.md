# Fine ramp missed the crossing at ff_hot and 1 uA

## Seen
The model stopped at ff_hot with no crossing in the rising half of the fine ramp of the nominal sample at 1.95 V and 1 uA.

## Cause
The fine ramp was centred on the average of the coarse ramp's two crossings with a fixed span of 10 mV a side. At 1 uA the pass device is in weak inversion and GATE sits close to VIN, so the coarse ramp's lags were very unequal (3.3 mV on the rising crossing against -18.3 mV on the falling one). Their average lay 7.5 mV from the true offset, and the fine ramp's crossing fell outside its span.

## Fix
Each slower ramp now spans the two crossings of the ramp before it, with 2 mV added at each end. The lag only shrinks as the slope falls, so the slower crossings always lie inside.
