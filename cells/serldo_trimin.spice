* serldo trim pin level shifters: TRIM0 to TRIM4 at the domain's 1.2 V logic or at VIN, to T0 to T4
* at VIN levels for the divider's tap select, with no DC path in either state

.subckt serldo_trimin VIN VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T0 T1 T2 T3 T4
X0 VIN VSS VOUT TRIM0 T0 serldo_trimbit
X1 VIN VSS VOUT TRIM1 T1 serldo_trimbit
X2 VIN VSS VOUT TRIM2 T2 serldo_trimbit
X3 VIN VSS VOUT TRIM3 T3 serldo_trimbit
X4 VIN VSS VOUT TRIM4 T4 serldo_trimbit
.ends serldo_trimin

* One pin. A cross-coupled PMOS pair on VIN: XN1 pulls A down when the pin is high, XN2 pulls T down
* when it is low, driven by the pin's inverse from an inverter on VOUT. Whichever side is low holds
* its PMOS off, so no current flows in either state. XK makes the latch a full inverter on T's side,
* so that before VOUT exists (XN2 off) T stays low as VIN rises and the pins read as the middle code.
* A pin reads high from 1.0 V to VIN and low from 0 V to 0.3 V.
.subckt serldo_trimbit VIN VSS VOUT PIN T
* inverse of the pin on VOUT; long, so that a pin at 1.0 V under VOUT at 1.22 V (VSG 0.22 V) and
* a pin at VIN over VOUT leak picoamperes; the gate at VIN lies 0.75 V above the well, within rating
XPI pin_n PIN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI pin_n PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs: XN1 at a 1.0 V pin must win over XP1 at VSG = VIN at ss_cold, W/L 20 times XP1's;
* L = 0.5 keeps a pin at 0.3 V below a few nanoamperes of leak at ff_hot
XN1 A PIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 T pin_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak cross-coupled loads, W/L 0.1: only the flip fights them
XP1 A T VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 T A VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper: T low while A is high, so that the state with VOUT absent is the pin low
XK T A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends serldo_trimbit
