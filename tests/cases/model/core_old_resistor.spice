* hand-written case: a reference without the Rx to Rc node
.subckt alc_reference VDD VSS PB PC SU
XR1 NR NR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43
XR2 NR1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43
.ends alc_reference
.subckt alc_core VDD VSS RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR
XREF VDD VSS PB PC SU alc_reference
.ends alc_core
