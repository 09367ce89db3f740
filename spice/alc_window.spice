.subckt alc_window_unit D G S
XLOW M G S S sky130_fd_pr__nfet_01v8 w=2.0 l=20.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP D G M S sky130_fd_pr__nfet_01v8 w=4.0 l=2.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt alc_window VDD VSS EN CMP RR ABOVE_LO ABOVE_HI
XPD1 CMP CMP VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=20.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPL1 LO CMP VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=20.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPH1 HI CMP VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=20.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRD1 GATE GATE VSS alc_window_unit
XRD2 GATE GATE VSS alc_window_unit
XRD3 GATE GATE VSS alc_window_unit
XRD4 GATE GATE VSS alc_window_unit
XRD5 GATE GATE VSS alc_window_unit
XRD6 GATE GATE VSS alc_window_unit
XRD7 GATE GATE VSS alc_window_unit
XSL1 LO GATE VSS alc_window_unit
XSL2 LO GATE VSS alc_window_unit
XSL3 LO GATE VSS alc_window_unit
XSL4 LO GATE VSS alc_window_unit
XSL5 LO GATE VSS alc_window_unit
XSL6 LO GATE VSS alc_window_unit
XSH1 HI GATE VSS alc_window_unit
XSH2 HI GATE VSS alc_window_unit
XSH3 HI GATE VSS alc_window_unit
XSH4 HI GATE VSS alc_window_unit
XSH5 HI GATE VSS alc_window_unit
XSH6 HI GATE VSS alc_window_unit
XSH7 HI GATE VSS alc_window_unit
XSH8 HI GATE VSS alc_window_unit
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSN RR EN GATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSP RR ENB GATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGOFF GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCOFF CMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOFF LO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF HI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOCL VDD GATE LO VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHICL VDD GATE HI VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLON1 LOB LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOP1 LOB LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLON2 ABOVE_LO LOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOP2 ABOVE_LO LOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHIN1 HIB HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIP1 HIB HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIN2 ABOVE_HI HIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIP2 ABOVE_HI HIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
