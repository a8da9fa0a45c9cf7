* serldo bias current reference
.subckt serldo_bias VIN VSS IB IBPG

* beta multiplier
* W/L = 1 keeps the pair in weak inversion at 160 nA, L = 2 um for matching
XM1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight repeated units of XM1 set the ratio of 8 and draw their own mismatch
XM2a pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2e pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2f pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2g pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2h pbias nbias rtop VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four legs of 120 um give 481 kOhm at tt, which sets 160 nA
XR1 rtop r1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120
* lvt so that the core runs below 1 V, long L for matching and line rejection
XM3 pbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output
* same as XM3, so IB is a 1:1 copy
XM5 IB pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one 2/8 half of XM3, so the power-good comparator gets half of IB
XM6 IBPG pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up latch
* L = 20 um limits the pull-up to 0.6 uA to 1.6 uA, about what the eight copies below
* sink at the nominal core current, so the latch has no second state with the kick on
XMS6 limit VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keep this switch at L = 1 um or longer. At L = 0.35 um it leaks about
* 200 nA at ff_hot, and the latch then no longer draws near zero current.
XMS1 start running limit VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* eight copies of XM1 pull start down once the core carries current
XMS2a start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2b start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2c start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2d start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2e start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2f start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2g start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2h start nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width still pulls pbias far below the XM3 diode
XMS3 pbias start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a tenth of XM3 is enough to hold running at VIN
XMS4 running pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum size, holds running low while start is high
XMS5 running start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up state of the latch
* These two MOS capacitors (about 17 fF each) lift start and hold running low
* on a fast ramp, so that the latch powers up in its start state. Without them
* the 10 us ramp at ss_cold delivers IB only 23 us after the ramp ends, instead
* of at 0.90 V on the way up.
XMC1 VIN start VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 VSS running VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends serldo_bias
