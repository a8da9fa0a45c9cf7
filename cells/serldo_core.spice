* serldo amplifier and divider core

.subckt serldo_core VIN VSS INP FB VTOP OUT CC IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE
Xea VIN VSS INP FB OUT CC IB serldo_ea
Xdiv VTOP FB VSS VIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE serldo_div
* last, so that the mismatch draws of the amplifier and the divider keep their order
Xclamp VIN VSS VTOP OUT IB serldo_clamp
.ends serldo_core
