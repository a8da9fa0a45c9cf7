* serldo regulator

.subckt serldo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xbias VIN VSS ib serldo_bias
Xcore VIN VSS VREF fb VOUT gate cc ib TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 serldo_core
Xpass VIN gate VOUT cc serldo_pass
.ends serldo
