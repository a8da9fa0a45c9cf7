* serldo regulator

.subckt serldo VIN VSS VREF VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG
Xbias VIN VSS ib ibpg serldo_bias
Xcore VIN VSS VREF fb VOUT gate cc ib t0 t1 t2 t3 t4 sense serldo_core
Xpass VIN gate VOUT cc serldo_pass
* last, so that the mismatch draws of bias, core and pass keep their order
Xpg VIN VSS VREF sense ibpg PG serldo_pg
* the TRIM pins at the domain's 1.2 V logic or at VIN, shifted to VIN levels for the core's tap select
Xtrim VIN VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 t0 t1 t2 t3 t4 serldo_trimin
.ends serldo
