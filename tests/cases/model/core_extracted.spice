* hand-written case: an extracted core with the reference's nets flattened
.subckt alc_core VDD VSS RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR
X1 net_1 xref_nr VSS sky130_fd_pr__res_xhigh_po_0p35 l=23.15
X2 net_1 xref_nc0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=23.15
X3 xref_nc0 net_2 sky130_fd_pr__res_generic_po w=0.33 l=64.52
.ends
