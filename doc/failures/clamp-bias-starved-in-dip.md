# Overshoot clamp did not trip at ss_cold after a dip

## Seen
The first clamp took its rest and trip currents from the amplifier's PMOS bias (VBP), with a 0.40 pF sense capacitor and a 2/10 trip source. In `brownout` on the schematic, a dip to 1.0 V at 1 uA peaked at 1.278 V at tt and 1.320 V at ff_hot, and at ss_cold the clamp never tripped (TRIP stayed within 52 mV of VIN). A 0.52 pF capacitor brought tt and ff_hot to 1.244 V and 1.257 V, and ss_cold stayed at 1.275 V, untripped.

## Cause
At VIN = 1.0 V and ss_cold the amplifier's pfet_01v8 bias diode needs 1.2 V of VSG, so VBP sits at VSS and the rest source into D carried under 1 nA. When VOUT fell by 0.2 V at the start of the dip, it pulled D 133 mV below its rest through the sense capacitor, and D came back at only 1.5 mV/us. On the supply's return, VOUT had to rise that far again before the diode took any current, and the rise ended first. At ff_hot the trip currents, which follow IB, were 40% higher than at tt, so the trip rate was too.

## Fix
The clamp has its own bias: three 0.5/20 NMOS in series from IB into a 1/20 pfet_01v8_lvt diode, whose copies feed D and the trip node. The lvt diode still conducts at VIN = 1.0 V at ss_cold, so D is back at rest before the supply returns. The sense capacitor is 0.30 pF. On the three extracted leaves the dip to 1.0 V now peaks at 1.201 V to 1.208 V at 1 uA. A width of 0.42 um for the NMOS units left the operating point at ss_cold unsolvable in ngspice, and 0.5 um solves at every corner.
