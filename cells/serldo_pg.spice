* serldo power-good comparator

.subckt serldo_pg VIN VSS REF SENSE IB PG

* bias diode and tail, one copy of IB (80 nA)
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt NMOS, so its sources sit near 0.2 V and the comparator works from VIN of about 0.9 V,
* where an lvt PMOS pair at a 0.6 V input would need 1.45 V. 32 um2 a side for 1 mV of sigma.
XM1 d1 SENSE tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, a diode and a cross-coupled device a side
* The cross-coupled devices are 1.3 times the diodes, which sets the hysteresis near 10 mV a side
* at SENSE (30 mV to 40 mV at VOUT). L = 8 um keeps their ratio from moving with VSD at ff_hot. Larger
* loads matched better but put 0.6 pF on d1 and d2, and PG then fell 5 us after a 50 mV drop.
XM3 d1 d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 d2 d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 d2 d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.3 l=8 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM6 d1 d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.3 l=8 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* output stage, half copies of the diodes into an NMOS mirror; bad is high while SENSE < REF
XM7 o1 d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 bad d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 o1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 bad o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold PG low until the tail current flows
* Both loads charge armed as soon as the pair conducts, whichever side wins. armed has no
* pull-down, so once released the hold device sits at VSG = 0.
XMA1 armed d1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 armed d2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor of about 70 fF, released about 1 us after the tail flows
XMCA VSS armed VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH bad armed VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
* The first inverter is weak and long, since bad moves slowly and it would draw crowbar current.
XI1P good bad VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N good bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P goodb good VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N goodb good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sized for the 1 pF load
XI3P PG goodb VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N PG goodb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends serldo_pg
