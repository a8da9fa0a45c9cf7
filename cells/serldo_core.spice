* serldo amplifier and divider core

.subckt serldo_core VIN VSS INP FB VTOP OUT CC IB
Xea VIN VSS INP FB OUT CC IB serldo_ea
Xdiv VTOP FB VSS serldo_div
.ends serldo_core
