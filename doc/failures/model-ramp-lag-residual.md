# Averaged ramp crossings kept a lag that depends on the load

## Seen
With the fine ramp at 5 mV/ms, the model's load and finite-gain terms came to -1.6 mV at tt and -2.0 mV at ff_hot from 1 uA to 500 uA, while `reg` moves VOUT by only -0.1 mV and -0.9 mV over the same loads. The offset of one nominal sample at tt and 100 uA read -0.32 mV, -0.09 mV and -0.02 mV at 5, 1 and 0.25 mV/ms.

## Cause
The amplifier leaves a rail before each crossing. GATE comes down from VIN on the rising ramp and up from VSS on the falling one, and it behaves as an integrator, so each lag grows as the square root of the slope times the distance GATE must travel. The two lags are therefore unequal, their average does not cancel, and the remainder changes with the pass current because the gate voltage at the crossing does.

## Fix
The mismatch samples ramp at 1 mV/ms (lag 1.2 mV, remainder 0.1 mV to 0.3 mV, nearly the same in every seed, so the spread is unaffected). The nominal samples that give the systematic terms ramp again at 0.25 mV/ms, and the offset is taken at zero slope as V(0) = 2 V(m/4) - V(m). The terms then agree with `reg` within 0.5 mV.
