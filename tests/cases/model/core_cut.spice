.subckt alc_core VDD VSS
X1 xref_nr xref_nc0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=23.15
