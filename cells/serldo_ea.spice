* serldo error amplifier

.subckt serldo_ea VIN VSS INP INN OUT CC IB

* bias input, one unit of IB (150 nA)
* The NMOS unit is two 2.5/20 in series. L = 40 um brings the sinks down to gm/ID near 11, and
* 100 um2 a unit roughly halved their share of the offset against a single 2.5/20.
XMN0A IB IB mn0_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN0B mn0_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PMOS bias diode fed by one NMOS unit
* 2/10 is the PMOS unit, strong inversion (VSD sat near 0.15 V) so the tail copies it well
XMN1A vbp IB mn1_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN1B mn1_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP0 vbp vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, two PMOS units (300 nA)
XMP1A tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B tail vbp VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt for headroom at a 0.6 V input, 160 um2 a side for offset
* Long and narrow keeps it at gm/ID near 12, so gm1 stays near a quarter of the cascode's gm,
* which the inner loop through Cc needs. Each side is two halves for a cross-coupled layout.
XMIP1 CC INP tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2 CC INP tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1 fold INN tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 fold INN tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sinks, three NMOS units a side (450 nA), 300 nA left for each cascode
XMS1AA CC IB ms1a_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1AB ms1a_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1BA CC IB ms1b_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1BB ms1b_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1CA CC IB ms1c_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1CB ms1c_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2AA fold IB ms2a_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2AB ms2a_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2BA fold IB ms2b_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2BB ms2b_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2CA fold IB ms2c_mid VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2CB ms2c_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* NMOS cascodes, 10/1 at 300 nA is weak inversion (gm/ID near 25) for a low-impedance CC node
XMC1 OUT vbnc CC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 mirror vbnc fold VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS cascode mirror
* lvt, so that the mirror can pull GATE up once VIN passes about 1.0 V. With pfet_01v8 it could
* not until 1.35 V at ss_cold, and VOUT followed a slow supply ramp up to 1.31 V.
* Two 5/20 a side, 200 um2 for matching. The width keeps VSD sat near 0.21 V at ff_hot, where
* only 0.37 V is left above GATE at 1.95 V and 1 uA.
XMM1A pmid1 mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM1B pmid1 mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2A pmid2 mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM2B pmid2 mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 8/4 cascodes need VSD sat under 0.1 V
XMPC1 mirror vbpc pmid1 VIN sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC2 OUT vbpc pmid2 VIN sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode bias, half a unit into a narrow diode
* A stacked 0.5/20 diode puts vbnc near 0.85 V, so CC sits at 0.25 V to 0.35 V, which keeps
* the sinks 0.13 V or more above saturation at every corner.
XMP2 vbnc vbp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A vbnc vbnc mn2_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B mn2_mid vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode bias, half a unit from a narrow diode
* The stacked 0.8/20 diode leaves 0.14 V to 0.23 V across the mirror, just above its VSD sat,
* and 0.14 V or more across the cascodes.
XMN3A vbpc IB mn3_mid VSS sky130_fd_pr__nfet_01v8 w=1.25 l=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMN3B mn3_mid IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMP3A mp3_mid vbpc VIN VIN sky130_fd_pr__pfet_01v8 w=0.8 l=20 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMP3B vbpc vbpc mp3_mid VIN sky130_fd_pr__pfet_01v8 w=0.8 l=20 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* output hold until this amplifier's own bias flows
* The release node charges from a half-unit source into a gate capacitor. CC is still within
* 30 mV of VSS at the release, so the output cascode pulls GATE down hard for a moment, which is
* the start-up's inrush. The node has no pull-down, so the hold device sees VSG = 0 once
* released and leaks only its off current (0.3 nA at ff_hot) into OUT.
XMP4 hold vbp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitor of about 0.17 pF, a release about 3 us after IB arrives
XMN5 VSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same L as the pass device, so it turns on with it, and 1/160 of its width, so it leaks little
XMH OUT hold VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charge the IB line while held
* The NMOS gates on IB add up to several pF, which IB alone would charge in about 40 us at
* ss_cold. This device adds 1.3 uA to 2.1 uA until the hold is released, then sees VSG = 0.
* At l = 8 um it adds 0.2 uA to 0.3 uA and softens the release, but start-up at ss_cold then
* settles about 12 us later.
XMK IB hold VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


.ends serldo_ea
