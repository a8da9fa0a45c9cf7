# Recovery from a supply dip below dropout

The own row `brownout_peak` holds VOUT at or under 1.32 V, the ceiling that the specification sets for start-up, from the start of a 50 us dip of VIN to 1.0 V or 1.3 V until 200 us after VIN returns in 1 us, at 1 uA and 500 uA (`brownout`).

In dropout the loop drives GATE to its floor, near 0 V, so the pass device has VSG = VIN. When VIN returns, GATE follows it through the gate snubber only in part, the pass device stays hard on, and the 1 nF charges at 1 V/us to 2 V/us. A load of 1 uA then discharges the overshoot at about 3 mV/us.

## Attempt 1: no direct Cf, gate snubber to VIN

With Cf (1.6 pF from VOUT to GATE) a dip to 1.1 V at ff_hot, 1 uA, recovering at 0.16 V/us, peaked at 1.466 V. With the gate snubber in its place and Cc at 8.7 pF (the circuit as committed), a dip to 1.0 V peaks as follows (`brownout`, schematic).

| Recovery | tt, 1 uA | ss_cold, 1 uA | ff_hot, 1 uA | 500 uA, worst |
|---|---|---|---|---|
| 1 us | 1.379 V | 1.320 V | 1.396 V | 1.289 V (ff_hot) |
| 5 us (0.16 V/us) | 1.320 V | 1.294 V | 1.308 V | |

A dip to 0.5 V re-arms the output hold and peaks at 1.202 V. A larger snubber capacitor (4 pF with 100 kOhm) made the peak worse (1.498 V at ff_hot) and cost phase margin. An overshoot comparator that pulls GATE up was considered and not built, because at tt the output rose from 1.05 V to 1.30 V in 0.35 us during the 1 us supply edge (201.2 us to 201.5 us in `brownout`), faster than a comparator on a budget of about 100 nA can answer.

## Attempt 2: a rise-rate clamp on the amplifier's bias

A comparator fed by the rise itself needs no time to decide. A small MIM from VOUT pushes Cs dVOUT/dt into an NMOS diode (node D) that a PMOS source holds just conducting. A copy of the diode pulls the node TRIP against a larger PMOS source, and once the copy's current exceeds it, TRIP falls and a PMOS pulls GATE to VIN. The clamp draws only its rest currents, and at rest TRIP sits within a few tens of mV of VIN, so the pull-up leaks about 1 pA into GATE. Both PMOS sources were copies of the amplifier's VBP (a 0.40 pF sense capacitor, 27 nA into D, a 2/10 trip source of 150 nA).

With an ideal 150 nA bias in place of VBP, a dip to 1.0 V at 1 uA peaked at 1.201 V to 1.203 V on the three extracted leaves. With VBP itself (`brownout` on the schematic, 1 uA, dip to 1.0 V):

| Sense capacitor | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 1.380 V | 1.321 V | 1.396 V |
| 0.40 pF | 1.278 V | 1.275 V | 1.320 V |
| 0.52 pF | 1.244 V | 1.275 V | 1.257 V |

At ss_cold the clamp never tripped. VBP has no headroom at VIN = 1.0 V there, so D was left 133 mV below its rest by the fall of VOUT at the start of the dip (`doc/failures/clamp-bias-starved-in-dip.md`).

## Attempt 3: the clamp with its own lvt bias

The clamp (`serldo_clamp`, drawn in the core) takes its currents from a 1/20 pfet_01v8_lvt diode fed from IB by three 0.5/20 NMOS in series, about 20 nA, and its sense capacitor is 0.30 pF. It trips at a rise of about 0.2 V/us at tt and ss_cold and 0.3 V/us at ff_hot (`clamp`, schematic), above the soft start's 0.02 V/us to 0.03 V/us. On the three extracted leaves the peak is 1.1995 V to 1.208 V in dips to 1.0 V, and 1.214 V to 1.268 V in dips to 1.3 V, where the clamp does not trip and the overshoot is the line step's (`signoff sim signoff/serldo.toml brownout --corner tt,ss_cold,ff_hot --at iload=1e-6,5e-4 --at vdip=1.0,1.3`). The row is met, and the item left `signoff/pending`.
