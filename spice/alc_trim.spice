.subckt alc_trim VDD VSS SU NR PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* COPY OF THE WIDE SIDE
* Two more units of XN2, on the same gate and degeneration node, carry
* 1/4 of the wide side's current whatever the corner or temperature, and
* like XN2 they are held by R while the start-up drives SU.
XL1 NY SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ XN2's unit
XL2 NY SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* STEERED UNITS
* The copy's 31 equal upper devices split it, 8x its W/L in all as for
* XN2. A bit's units go to PB while its pin is high, and otherwise to the
* return diode PX. PB's current is then linear in the code, and every step
* is the same share of the branch at any code, which bypassed degeneration
* could not give. Widths scaled per bit would fall into other model bins
* and lose the binary ratios, so every bit is built of equal units.

* BIT 0
XU0_1 NB0 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 48 um2 for 1.4% sigma, so the worst step stays inside 0.7 to 1.3 of nominal
XSN0 PB TRIM0 NB0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes nA at PB's level; its drop only moves a unit's drain
XSD0 PX TRIMB0 NB0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static inverter
XIN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1
XU1_1 NB1 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU1_2 NB1 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN1 PB TRIM1 NB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 PX TRIMB1 NB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
XU2_1 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_2 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_3 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2_4 NB2 SU NY VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN2 PB TRIM2 NB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 PX TRIMB2 NB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XSD3 PX TRIMB3 NB3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XSD4 PX TRIMB4 NB4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RETURN DIODE PX
* Two fan-out units in series take the units that are off PB, at a level
* within tens of mV of PB, so a unit's share hardly moves when it is
* steered and the steps stay equal across the codes.
XPX1 NPX PX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit
XPX2 PX PX NPX VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends alc_trim
