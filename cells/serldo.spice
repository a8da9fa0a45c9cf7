* serldo regulator

.subckt serldo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG
Xbias VIN VSS ib ibpg serldo_bias
Xcore VIN VSS VREF fb VOUT gate cc ib TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 sense serldo_core
Xpass VIN gate VOUT cc serldo_pass
* last, so that the mismatch draws of bias, core and pass keep their order
Xpg VIN VSS VREF sense ibpg PG serldo_pg
.ends serldo
