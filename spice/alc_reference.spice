.subckt alc_reference VDD VSS PB PC SU

* NFET PAIR, K = 8
* Both devices sit in weak inversion at 50 nA, so the resistor sees
* m UT ln 8 and the leg current is PTAT. SU is the diode's gate node, where
* the start-up injects. Each side is self-cascoded with the same upper
* devices, which holds both lower drains a few UT up whatever PB does.
* A Vt step of XN1 moves every branch by 1%/mV here, so the units are
* 72 um2 each (1 + 8 units, drawn as one common-centroid group).
XN1 NX1 SU VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 72 um2, 0.4 mV sigma Vt
XN1U SU SU NX1 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 8x the lower W/L, self-cascode
XN2A NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ eight units equal to XN1
XN2B NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2C NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2D NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2E NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2F NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2G NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2H NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2UA PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ eight units equal to XN1U
XN2UB PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UC PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UD PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UE PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UF PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UG PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UH PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* DEGENERATION, ABOUT 1 MOHM
* Four equal segments side by side. Length set by simulation for a 245 nA
* branch at tt, since m UT ln K is not n UT ln K here.
XR1 NR NR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43  $ 0.35 um keeps the segments short
XR2 NR1 NR2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43
XR3 NR2 NR3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43
XR4 NR3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=43

* PB DIODE, 4 STRINGS OF 4 UNITS
* Every branch copies this diode, so its Vt error moves all six branches
* together by about 2%/mV. Sixteen fan-out units, four in series and four in
* parallel, keep the unit's W/L and current density at 16 times its area.
XPDA1 NDA1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit, 12.5 nA a string
XPDA2 NDA2 PB NDA1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDA3 NDA3 PB NDA2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDA4 PB PB NDA3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB1 NDB1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB2 NDB2 PB NDB1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB3 NDB3 PB NDB2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB4 PB PB NDB3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC1 NDC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC2 NDC2 PB NDC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC3 NDC3 PB NDC2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC4 PB PB NDC3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD1 NDD1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD2 NDD2 PB NDD1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD3 NDD3 PB NDD2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD4 PB PB NDD3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LEG INTO THE PAIR
* Built like the PB diode and interleaved with it. Only this leg is cascoded,
* to leave the diode its headroom at 1.62 V.
XPLA1 NLA1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit, 12.5 nA a string
XPLA2 NLA2 PB NLA1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA3 NLA3 PB NLA2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA4 NP3 PB NLA3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB1 NLB1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB2 NLB2 PB NLB1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB3 NLB3 PB NLB2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB4 NP3 PB NLB3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC1 NLC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC2 NLC2 PB NLC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC3 NLC3 PB NLC2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC4 NP3 PB NLC3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD1 NLD1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD2 NLD2 PB NLD1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD3 NLD3 PB NLD2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD4 NP3 PB NLD3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3C SU PC NP3 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out cascode's W/L at 16x its area

* CASCODE BIAS
* The weak pfet diode drops about 0.2 V more than a unit, which sets the
* fan-out units' drain-source voltage.
XN5 PC SU VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of XN1, 50 nA
XPCA NPC1 PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series, W/L 1/48 against the unit's 1/8
XPCB NPC2 PC NPC1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCC PC PC NPC2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alc_reference
