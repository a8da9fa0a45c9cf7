* serldo pass device and compensation

.subckt serldo_pass VIN GATE VOUT CC

* pass device, 500 uA at ss_cold with 0.4 V across it and GATE 0.53 V above VSS
* L = 0.18 um lowers |Vth| by about 0.1 V against 0.25 um, and leaks 3 nA at ff_hot when off
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* Cc, 8.7 pF in four MIM units, top plate on CC
* The bottom plate's substrate parasitic lands on VOUT, which carries the 1 nF load anyway.
XCC1 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCC2 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCC3 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCC4 CC VOUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* gate snubber, 200 kOhm and 2 pF from GATE to VIN
* The loop through Cc and the cascode is two integrators above gmc/Cc. Above 0.4 MHz the
* snubber makes GATE resistive, which turns that loop into one integrator at 100 uA to
* 500 uA. It returns to VIN, so GATE follows supply steps instead of VOUT.
* The resistor is drawn over an n-well at VIN.
XRSN GATE snub VIN sky130_fd_pr__res_high_po w=0.69 l=420
XCSN snub VIN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends serldo_pass
