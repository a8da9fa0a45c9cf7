# The core's own row failed on the pass cell

## Seen
The first `signoff run signoff/core.toml` failed its row core_gain with "serldo_pass has no layout yet; met on the schematic", although the gain (75.5 dB at tt) was well over its limit.

## Cause
The configuration listed serldo_pass as a cell so that the bench could load the amplifier with it. A configuration of kind analog judges its rows on drawn cells only, and serldo_pass is not drawn.

## Fix
The bench includes `cells/serldo_pass.spice` itself, as part of its load, and the configuration lists only serldo_core and the two subcircuits of its schematic. The row is met at every corner (63.9 dB at ff_hot).
