.subckt alc_reference VDD VSS PB PC SU

* NFET PAIR, K = 8
* Both devices sit in weak inversion at 50 nA, so the resistor sees
* m UT ln 8 and the leg current is PTAT. SU is the diode's gate node, where
* the start-up injects. Each side is self-cascoded with the same upper
* devices, which holds both lower drains a few UT up whatever PB does.
XN1 NX1 SU VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IC about 0.05 at 50 nA
XN1U SU SU NX1 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8x the lower W/L, self-cascode
XN2A NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units equal to XN1
XN2B NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2E NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2F NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2G NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2H NX2 SU NR VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2UA PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ eight units equal to XN1U
XN2UB PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UC PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UD PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UE PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UF PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UG PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2UH PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DEGENERATION, ABOUT 1.1 MOHM
* Four equal segments of one serpentine. Length set by simulation for
* 50 nA at tt, since m UT ln K is not n UT ln K here.
XR1 NR NR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45.4  $ 0.35 um keeps the serpentine short
XR2 NR1 NR2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45.4
XR3 NR2 NR3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45.4
XR4 NR3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45.4

* PFET MIRROR
* Only the leg into the nfet diode is cascoded. The PB diode stays plain to
* leave headroom at 1.62 V.
XP4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one fan-out unit, so branches copy it 5:1
XP3 NP3 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ equal to XP4
XP3C SU PC NP3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same cascode as a fan-out unit

* CASCODE BIAS
* The weak pfet diode drops about 0.2 V more than a unit, which sets the
* fan-out units' drain-source voltage.
XN5 PC SU VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XN1, 50 nA
XPC PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ W/L 1/48 against the unit's 1/8

.ends alc_reference
