* serldo feedback divider with its 32-code trim

.subckt serldo_div VTOP FB VSS VIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSE

* eight 37.5 kOhm units a leg, 433 um2 a leg for a 0.8 mV output sigma
XRT1 VTOP t1 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT7 t6 SENSE VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
* SENSE, one unit above the trim string, is 0.569 of VTOP, the power-good tap
XRT8 SENSE r0 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB1 r32 b1 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB4 b3 b4 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB5 b4 b5 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB6 b5 b6 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB7 b6 b7 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB8 b7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=78.4

* end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=78.4

* trim string between the legs: node rJ has J steps above it, and code C takes FB from rC.
* A step is 269.6 Ohm, eight 0.69 um units of 2157 Ohm in parallel. Units of the main legs' width
* keep the step within 0.3% over the corners. A single 5.73 um unit's step was 1.6% larger at ss_cold
* than at tt, since the kit's poly width shift (0.011 um) is 1.6% of a 0.69 um unit and 0.2% of a
* 5.73 um one, and the largest step then passed 1.1 mV.
* A step goes as VOUT squared, so the steps run from 1.035 mV at code 0 to 1.092 mV at code 31:
* 15 steps up reach +16.2 mV and 16 down -16.8 mV. l = 3.46 um is the extracted length, 0.16 um
* over the drawn xhrpoly.
XRU1_0 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_1 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_2 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_3 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_4 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_5 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_6 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU1_7 r0 r1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_0 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_1 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_3 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_4 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_5 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_6 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU2_7 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_0 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_1 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_2 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_4 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_5 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_6 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU3_7 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_0 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_1 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_2 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_3 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_5 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_6 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU4_7 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_0 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_1 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_2 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_3 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_4 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_6 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU5_7 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_0 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_1 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_2 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_3 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_4 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_5 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU6_7 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_0 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_1 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_2 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_3 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_4 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_5 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_6 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU7_7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_0 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_1 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_2 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_3 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_4 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_5 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_6 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU8_7 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_0 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_1 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_2 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_3 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_4 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_5 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_6 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU9_7 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_0 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_1 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_2 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_3 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_4 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_5 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_6 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU10_7 r9 r10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_0 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_1 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_2 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_3 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_4 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_5 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_6 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU11_7 r10 r11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_0 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_1 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_2 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_3 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_4 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_5 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_6 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU12_7 r11 r12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_0 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_1 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_2 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_3 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_4 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_5 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_6 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU13_7 r12 r13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_0 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_1 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_2 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_3 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_4 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_5 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_6 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU14_7 r13 r14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_0 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_1 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_2 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_3 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_4 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_5 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_6 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU15_7 r14 r15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_0 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_1 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_2 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_3 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_4 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_5 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_6 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU16_7 r15 r16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_0 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_1 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_2 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_3 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_4 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_5 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_6 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU17_7 r16 r17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_0 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_1 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_2 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_3 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_4 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_5 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_6 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU18_7 r17 r18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_0 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_1 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_2 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_3 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_4 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_5 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_6 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU19_7 r18 r19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_0 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_1 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_2 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_3 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_4 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_5 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_6 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU20_7 r19 r20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_0 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_1 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_2 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_3 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_4 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_5 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_6 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU21_7 r20 r21 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_0 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_1 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_2 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_3 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_4 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_5 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_6 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU22_7 r21 r22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_0 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_1 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_2 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_3 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_4 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_5 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_6 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU23_7 r22 r23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_0 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_1 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_2 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_3 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_4 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_5 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_6 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU24_7 r23 r24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_0 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_1 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_2 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_3 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_4 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_5 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_6 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU25_7 r24 r25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_0 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_1 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_2 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_3 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_4 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_5 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_6 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU26_7 r25 r26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_0 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_1 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_2 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_3 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_4 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_5 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_6 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU27_7 r26 r27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_0 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_1 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_2 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_3 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_4 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_5 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_6 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU28_7 r27 r28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_0 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_1 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_2 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_3 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_4 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_5 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_6 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU29_7 r28 r29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_0 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_1 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_2 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_3 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_4 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_5 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_6 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU30_7 r29 r30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_0 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_1 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_2 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_3 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_4 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_5 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_6 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU31_7 r30 r31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_0 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_1 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_2 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_3 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_4 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_5 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_6 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRU32_7 r31 r32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.46

* end dummies of the trim field
XRUD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD3 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD5 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD6 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD7 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD8 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD9 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD10 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD11 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD12 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD13 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD14 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD15 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46
XRUD16 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.46

* tap select, a binary tree of NMOS switches in series with the amplifier's gate: no DC current flows
* through them, so their resistance adds no error. lvt at 1/0.15 is 2.9 kOhm a level at ss_cold and
* VIN 1.6 V with the tap at 0.6 V, 14 kOhm for the five levels beside the divider's 152 kOhm at FB;
* an nfet_01v8 of that size is 6.3 kOhm there and 530 kOhm at VIN 1.35 V, where lvt is 73 kOhm.
* Level B takes its lower input when code bit B is 0 and its upper one when it is 1. Bits 0 to 3
* are TRIM0 to TRIM3; bit 4 is TRIM4 inverted, so all pins low give code 16, the middle tap.
* level 0, bit 0
XS0_0L r0 trim0_n m0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_0H r1 TRIM0 m0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_1L r2 trim0_n m0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_1H r3 TRIM0 m0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_2L r4 trim0_n m0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_2H r5 TRIM0 m0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_3L r6 trim0_n m0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_3H r7 TRIM0 m0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_4L r8 trim0_n m0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_4H r9 TRIM0 m0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_5L r10 trim0_n m0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_5H r11 TRIM0 m0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_6L r12 trim0_n m0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_6H r13 TRIM0 m0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_7L r14 trim0_n m0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_7H r15 TRIM0 m0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_8L r16 trim0_n m0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_8H r17 TRIM0 m0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_9L r18 trim0_n m0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_9H r19 TRIM0 m0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_10L r20 trim0_n m0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_10H r21 TRIM0 m0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_11L r22 trim0_n m0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_11H r23 TRIM0 m0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_12L r24 trim0_n m0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_12H r25 TRIM0 m0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_13L r26 trim0_n m0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_13H r27 TRIM0 m0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_14L r28 trim0_n m0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_14H r29 TRIM0 m0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_15L r30 trim0_n m0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_15H r31 TRIM0 m0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 1, bit 1
XS1_0L m0_0 trim1_n m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_0H m0_1 TRIM1 m1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_1L m0_2 trim1_n m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_1H m0_3 TRIM1 m1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2L m0_4 trim1_n m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_2H m0_5 TRIM1 m1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_3L m0_6 trim1_n m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_3H m0_7 TRIM1 m1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_4L m0_8 trim1_n m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_4H m0_9 TRIM1 m1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_5L m0_10 trim1_n m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_5H m0_11 TRIM1 m1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_6L m0_12 trim1_n m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_6H m0_13 TRIM1 m1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_7L m0_14 trim1_n m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_7H m0_15 TRIM1 m1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 2, bit 2
XS2_0L m1_0 trim2_n m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_0H m1_1 TRIM2 m2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1L m1_2 trim2_n m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_1H m1_3 TRIM2 m2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2L m1_4 trim2_n m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_2H m1_5 TRIM2 m2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3L m1_6 trim2_n m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_3H m1_7 TRIM2 m2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 3, bit 3
XS3_0L m2_0 trim3_n m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_0H m2_1 TRIM3 m3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1L m2_2 trim3_n m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_1H m2_3 TRIM3 m3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level 4, bit 4
XS4_0L m3_0 TRIM4 FB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_0H m3_1 trim4_n FB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pin inverters, static at VIN levels; minimum size, since they drive only switch gates
XIP0 trim0_n TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN0 trim0_n TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 trim1_n TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 trim1_n TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 trim2_n TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 trim2_n TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 trim3_n TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 trim3_n TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 trim4_n TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4 trim4_n TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends serldo_div
