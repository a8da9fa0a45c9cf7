* serldo pass device and compensation

.subckt serldo_pass VIN GATE VOUT CC

* pass device, 500 uA at ss_cold with 0.4 V across it and GATE 0.53 V above VSS
* L = 0.18 um lowers |Vth| by about 0.1 V against 0.25 um, and leaks 3 nA at ff_hot when off
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* Cc, 6 pF in four MIM units, top plate on CC
* The bottom plate's substrate parasitic lands on VOUT, which carries the 1 nF load anyway.
XCC1 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=28
XCC2 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=28
XCC3 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=28
XCC4 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=27 l=28

* Cf, 1.6 pF direct from VOUT to GATE
* It damps the inner loop through Cc and the cascode, which alone is a double integrator
* above gmc/Cc and crosses unity near 1 MHz at 500 uA with almost no phase margin.
XCF GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wire loads
Cw_gate GATE VIN 10f
Cw_cc CC VOUT 5f

.ends serldo_pass
