.subckt alc_trim VDD VSS SU NY PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* STEERED UNITS
* 31 equal upper devices split the reference's copy of its wide side (NY),
* 8x the copy's W/L in all as for XN2. A bit's units go to PB while its pin is high, and otherwise to the
* return node PX. PB's current is then linear in the code, and every step
* is the same share of the branch at any code, which bypassed degeneration
* could not give. Widths scaled per bit would fall into other model bins
* and lose the binary ratios, so every bit is built of equal units.

* BIT 0
XU0_1 NB0 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 48 um2 for 1.4% sigma, so the worst step stays inside 0.7 to 1.3 of nominal
XSN0 PB TRIM0 NB0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes nA at PB's level; its drop only moves a unit's drain
XSP0 NB0 TRIM0 PX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the same pin returns the bit to PX while it is low

* BIT 1
XU1_1 NB1 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU1_2 NB1 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN1 PB TRIM1 NB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 NB1 TRIM1 PX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 2
XU2_1 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_2 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_3 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_4 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN2 PB TRIM2 NB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 NB2 TRIM2 PX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 3
XU3_1 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_2 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_3 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_4 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_5 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_6 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_7 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3_8 NB3 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN3 PB TRIM3 NB3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 NB3 TRIM3 PX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 4
XU4_1 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_2 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_3 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_4 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_5 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_6 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_7 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_8 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_9 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_10 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_11 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_12 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_13 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_14 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_15 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU4_16 NB4 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN4 PB TRIM4 NB4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 NB4 TRIM4 PX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RETURN NODE PX
* An nfet diode from VDD holds PX a threshold down, high enough for the
* pfet switches to pass the units that are off PB at every corner.
XPX VDD VDD PX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes up to 10 nA

.ends alc_trim
