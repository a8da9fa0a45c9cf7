* serldo regulator

.subckt serldo VIN VSS VREF VOUT
Xbias VIN VSS ib serldo_bias
Xcore VIN VSS VREF fb VOUT gate cc ib serldo_core
Xpass VIN gate VOUT cc serldo_pass
.ends serldo
