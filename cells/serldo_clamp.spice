* serldo overshoot clamp

.subckt serldo_clamp VIN VSS VOUT GATE IB

* sense capacitor, 0.30 pF from VOUT onto D, D on the top plate
* A rise of VOUT faster than 0.2 V/us to 0.3 V/us pushes 60 nA to 90 nA into D and trips the clamp.
* The soft start rises at 0.02 V/us to 0.03 V/us and is left alone.
XCD D VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* own lvt bias, about 20 nA from IB
* The amplifier's PMOS bias has no headroom at VIN = 1.0 V and ss_cold, and D must be brought
* back up while the supply is still low after VOUT falls in a dip, so this bias is lvt.
XMBA vbl IB mb_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBB mb_mid IB mb_low VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBC mb_low IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBD vbl vbl VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D's rest current, which keeps the diode just conducting so that a rise is felt within tens of mV
XI0 D vbl VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode and its copy, weak inversion up to the trip current
XMD D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV TRIP D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trip current, five times the copy's rest current
* At rest it holds TRIP within a few tens of mV of VIN, so the pull-up sees VSG near 0.
XMT TRIP vbl VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pull-up of GATE, tens of uA once TRIP falls, about 1 pA into GATE at rest at ff_hot
* It turns the pass device off within tens of ns, and VOUT then rises near the trip rate.
XMU GATE TRIP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends serldo_clamp
