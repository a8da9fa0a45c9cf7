* serldo feedback divider

.subckt serldo_div VTOP FB VSS

* eight 37.5 kOhm units a leg, 433 um2 a leg for a 0.8 mV output sigma
XRT1 VTOP t1 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRT8 t7 FB VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XRB1 FB b1 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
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


.ends serldo_div
