* hand-written case: a schematic core with the reference as a subcircuit
.subckt alc_reference VDD VSS PB PC SU
XRX1 NR NR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=23.15
XRX2 NR1 NC0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=23.15
XRC1 NC0 VSS sky130_fd_pr__res_generic_po w=0.33 l=64.52
.ends alc_reference
.subckt alc_core VDD VSS RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR
XREF VDD VSS PB PC SU alc_reference
.ends alc_core
