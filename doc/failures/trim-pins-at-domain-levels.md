# TRIM pins drew current at the domain's 1.2 V logic

## Seen
The register that holds the trim code lives in the 1.2 V domain, so a high pin sits at VOUT, not at VIN. With the pins feeding the divider's minimum inverters on VIN directly, `trimpin` at code 15 (every pin high) and a 1 uA load gave a ground current of 5.06 uA at tt and 45.8 uA at ff_hot with the pins at 1.2 V, against 3.99 uA and 4.92 uA with them at VIN, 0.21 uA and 8.2 uA a pin. The output moved by only 0.011 mV between the two levels, so a bench of VOUT alone would not have seen it.

## Cause
With its input at 1.2 V and its source at 1.95 V, an inverter's pfet_01v8 (0.42/0.15) sees 0.75 V of VSG, at or above its threshold at ff_hot, while its NMOS is fully on. Each pin is then a DC path from VIN to VSS.

## Fix
`serldo_trimin`, a drawn leaf placed last in `serldo`, shifts each pin to VIN levels before the divider's inverters: a cross-coupled pfet_01v8 pair on VIN (0.42/4), pulled down by the pin and by its inverse from an inverter on VOUT, with a keeper that selects the pin-low state while VOUT is absent. The inverters on VIN now see only 0 V or VIN. `trimpin` on the extracted leaves gives at most 0.001 nA a high pin (`signoff run signoff/serldo.toml`), and the shifters alone at most 0.019 nA a pin at ff_hot (`signoff run signoff/trimin.toml`).
