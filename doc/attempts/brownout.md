# Recovery from a supply dip below dropout

No specification row covers a dip, so this case gates nothing. It is listed in `signoff/pending` because the output goes past the 1.32 V ceiling that the specification sets for start-up. The diagnostic bench `brownout` dips VIN to `vdip` for 50 us and returns it in `trise` (`make review` runs it).

In dropout the loop drives GATE to its floor, near 0 V, so the pass device has VSG = VIN. When VIN returns, GATE follows it through the gate snubber only in part, the pass device stays hard on, and the 1 nF charges at 1 V/us to 2 V/us. A load of 1 uA then discharges the overshoot at about 3 mV/us.

## Attempt 1: no direct Cf, gate snubber to VIN

With Cf (1.6 pF from VOUT to GATE) a dip to 1.1 V at ff_hot, 1 uA, recovering at 0.16 V/us, peaked at 1.466 V. With the gate snubber in its place and Cc at 8.7 pF (the circuit as committed), a dip to 1.0 V peaks as follows (`brownout`, schematic).

| Recovery | tt, 1 uA | ss_cold, 1 uA | ff_hot, 1 uA | 500 uA, worst |
|---|---|---|---|---|
| 1 us | 1.379 V | 1.320 V | 1.396 V | 1.289 V (ff_hot) |
| 5 us (0.16 V/us) | 1.320 V | 1.294 V | 1.308 V | |

A dip to 0.5 V re-arms the output hold and peaks at 1.202 V. A larger snubber capacitor (4 pF with 100 kOhm) made the peak worse (1.498 V at ff_hot) and cost phase margin. An overshoot comparator that pulls GATE up was considered and not built, because at tt the output rose from 1.05 V to 1.30 V in 0.35 us during the 1 us supply edge (201.2 us to 201.5 us in `brownout`), faster than a comparator on a budget of about 100 nA can answer.
