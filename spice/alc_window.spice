* SINK UNIT
* The lower device sets the current and its matching (4/20 gives a sigma near 0.45% for the 6/7 and 8/7
* ratios). The upper one is 20 times wider in W/L, so it holds the lower drain at about 0.1 V whatever
* the unit's drain does, because a weak-inversion nfet_01v8 alone has an Early voltage near 10 V.
.subckt alc_window_unit D G S
XLOWER MIDDLE G S S sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPPER D G MIDDLE S sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends alc_window_unit

.subckt alc_window VDD VSS EN RREN_B CMP RR ABOVE_LO ABOVE_HI

* OBSERVED CURRENT MIRROR
* The diode is five times a copy, so each copy carries a fifth of the observed branch and meets sinks
* scaled from the 50 nA RR. Every finger is 8/20, fifteen in the diode and three in each copy. Ten and
* two put the low trip spread over its bar at ss_cold, where the sink units now run at 7 nA. At L = 20
* the copy moves under 0.1% between the diode's VSG and the trip level, so the pfets need no cascode.
* One switch feeds every source, so its drop is common.
XSOURCE SOURCE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIODE1 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE2 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE3 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE4 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE5 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE6 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE7 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE8 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE9 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE10 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE11 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE12 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE13 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE14 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDIODE15 CMP CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYLO1 LOW CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYLO2 LOW CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYLO3 LOW CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYHI1 HIGH CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYHI2 HIGH CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOPYHI3 HIGH CMP SOURCE VDD sky130_fd_pr__pfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RR STEERING
* RR runs all the time, into the reference diode in idle (RREN_B high) and in a run (EN high). Only in
* observe mode with msel = 6 are both switches open, and RR leaves through the mux. The diode therefore
* never discharges, and RR's drain stays at its level when a run starts. A separate dummy diode would
* leave MIRROR at VSS in idle, to be recharged by RR alone through about 10 pF.
XSTEERRUN RR EN MIRROR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTEERIDLE RR RREN_B MIRROR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIODE, 7 UNITS
XREF1 MIRROR MIRROR VSS alc_window_unit
XREF2 MIRROR MIRROR VSS alc_window_unit
XREF3 MIRROR MIRROR VSS alc_window_unit
XREF4 MIRROR MIRROR VSS alc_window_unit
XREF5 MIRROR MIRROR VSS alc_window_unit
XREF6 MIRROR MIRROR VSS alc_window_unit
XREF7 MIRROR MIRROR VSS alc_window_unit

* LOW THRESHOLD SINK, 6 UNITS
XSINKLO1 LOW MIRROR VSS alc_window_unit
XSINKLO2 LOW MIRROR VSS alc_window_unit
XSINKLO3 LOW MIRROR VSS alc_window_unit
XSINKLO4 LOW MIRROR VSS alc_window_unit
XSINKLO5 LOW MIRROR VSS alc_window_unit
XSINKLO6 LOW MIRROR VSS alc_window_unit

* HIGH THRESHOLD SINK, 8 UNITS
XSINKHI1 HIGH MIRROR VSS alc_window_unit
XSINKHI2 HIGH MIRROR VSS alc_window_unit
XSINKHI3 HIGH MIRROR VSS alc_window_unit
XSINKHI4 HIGH MIRROR VSS alc_window_unit
XSINKHI5 HIGH MIRROR VSS alc_window_unit
XSINKHI6 HIGH MIRROR VSS alc_window_unit
XSINKHI7 HIGH MIRROR VSS alc_window_unit
XSINKHI8 HIGH MIRROR VSS alc_window_unit

* LOW-LEVEL CLAMPS
* A comparison node that falls to VSS drags the sink units' middle nodes and their large lower gates
* with it, which costs about 4 us on the next rising edge. These followers hold LOW and HIGH at 0.06 to
* 0.18 V instead, and are far below threshold once a node is near its trip level. They draw from SOURCE,
* because MIRROR stays biased in idle while LOW and HIGH are held at VSS.
XCLAMPLO SOURCE MIRROR LOW VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLAMPHI SOURCE MIRROR HIGH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ENABLE
* CMP is pulled to VSS, not to VDD, while the window is off. In a run the mux holds CMP at its hold
* level until the first slot, and without the mux the pfet diode charges CMP to just above its working
* level on its own.
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOFFCMP CMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFLO LOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFHI HIGH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
* L = 1 in the first inverters limits their crossover current while a node sits near its trip level.
* L = 0.5 in the second ones, because pfet_01v8 at L = 0.15 leaks about 20 nA at ff_hot.
XLOWBN LOWB LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOWBP LOWB LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOWN ABOVE_LO LOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOWP ABOVE_LO LOWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHIGHBN HIGHB HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIGHBP HIGHB HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIGHN ABOVE_HI HIGHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHIGHP ABOVE_HI HIGHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends alc_window
