.subckt alc_reference VDD VSS PB PC SU NY PL

* NFET PAIR, K = 8
* Both devices sit in weak inversion at 50 nA, so the resistor sees
* m UT ln 8 and the leg current is PTAT. SU is the diode's gate node, where
* the start-up injects. Each side is self-cascoded with the same upper
* devices, which holds both lower drains a few UT up whatever PB does.
* The wide side's eight upper devices split its current in halves. Four
* feed the loop's own diode PL, which the leg copies twice, so the loop is
* the same K = 8 loop as before. The other four feed the fan-out diode PB
* with the fixed part of the branch, 0.76 of it at code 16, and the trim
* (alc_trim) adds to PB without entering the loop. The halves alternate
* along the row, so both have their centroid in the middle.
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
XN2UA PL SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ eight units equal to XN1U, half to PL, half to PB
XN2UB PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UC PL SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UD PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UE PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UF PL SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UG PB SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2UH PL SU NX2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* COPY FOR THE TRIM
* Three devices of XN2's length on its gate and degeneration node carry
* 1/4 of the wide side's current to the trim (alc_trim) at NY, 24 um of
* width against XN2's 96. Like XN2 they are held by R while the start-up
* drives SU, so PB does not outrun the loop at power-up. They are the trim
* units' own device, so the copy and its units share one grid.
XL1 NY SU NR VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same length and model bin as XN2
XL2 NY SU NR VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 NY SU NR VSS sky130_fd_pr__nfet_01v8 W=8 L=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEGENERATION
* res_xhigh_po falls by 2.47e-3/K at tt and res_generic_po rises by
* 0.89e-3/K, so Rc = 2.68 Rx holds the pair flat within 0.2% over 0 to 70 C
* in silicon. ngspice keeps only Rc's coefficient. Both sheets spread about
* +-15% together at the res corners. Lengths set by simulation for 250 nA
* a branch at tt and 27 C.
XRX1 NR NR1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=23.15  $ Rx, 2 x 171 kohm
XRX2 NR1 NC0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=23.15
XRC1 NC0 NC1 sky130_fd_pr__res_generic_po w=0.33 l=64.52  $ Rc, 80 x 11.4 kohm, min width
XRC2 NC1 NC2 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC3 NC2 NC3 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC4 NC3 NC4 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC5 NC4 NC5 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC6 NC5 NC6 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC7 NC6 NC7 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC8 NC7 NC8 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC9 NC8 NC9 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC10 NC9 NC10 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC11 NC10 NC11 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC12 NC11 NC12 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC13 NC12 NC13 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC14 NC13 NC14 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC15 NC14 NC15 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC16 NC15 NC16 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC17 NC16 NC17 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC18 NC17 NC18 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC19 NC18 NC19 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC20 NC19 NC20 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC21 NC20 NC21 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC22 NC21 NC22 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC23 NC22 NC23 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC24 NC23 NC24 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC25 NC24 NC25 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC26 NC25 NC26 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC27 NC26 NC27 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC28 NC27 NC28 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC29 NC28 NC29 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC30 NC29 NC30 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC31 NC30 NC31 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC32 NC31 NC32 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC33 NC32 NC33 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC34 NC33 NC34 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC35 NC34 NC35 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC36 NC35 NC36 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC37 NC36 NC37 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC38 NC37 NC38 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC39 NC38 NC39 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC40 NC39 NC40 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC41 NC40 NC41 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC42 NC41 NC42 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC43 NC42 NC43 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC44 NC43 NC44 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC45 NC44 NC45 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC46 NC45 NC46 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC47 NC46 NC47 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC48 NC47 NC48 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC49 NC48 NC49 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC50 NC49 NC50 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC51 NC50 NC51 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC52 NC51 NC52 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC53 NC52 NC53 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC54 NC53 NC54 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC55 NC54 NC55 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC56 NC55 NC56 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC57 NC56 NC57 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC58 NC57 NC58 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC59 NC58 NC59 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC60 NC59 NC60 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC61 NC60 NC61 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC62 NC61 NC62 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC63 NC62 NC63 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC64 NC63 NC64 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC65 NC64 NC65 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC66 NC65 NC66 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC67 NC66 NC67 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC68 NC67 NC68 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC69 NC68 NC69 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC70 NC69 NC70 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC71 NC70 NC71 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC72 NC71 NC72 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC73 NC72 NC73 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC74 NC73 NC74 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC75 NC74 NC75 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC76 NC75 NC76 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC77 NC76 NC77 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC78 NC77 NC78 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC79 NC78 NC79 sky130_fd_pr__res_generic_po w=0.33 l=64.52
XRC80 NC79 VSS sky130_fd_pr__res_generic_po w=0.33 l=64.52

* LOOP DIODE PL, 2 STRINGS OF 4 UNITS
XPDA1 NDA1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit, 12.5 nA a string
XPDA2 NDA2 PL NDA1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDA3 NDA3 PL NDA2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDA4 PL PL NDA3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB1 NDB1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB2 NDB2 PL NDB1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB3 NDB3 PL NDB2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDB4 PL PL NDB3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FAN-OUT DIODE PB, 2 STRINGS OF 4 UNITS
* Every branch copies this diode twice, so its Vt error moves all six
* branches together. Strings of fan-out units keep the unit's W/L and
* current density.
XPDC1 NDC1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit, 12.5 nA a string
XPDC2 NDC2 PB NDC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC3 NDC3 PB NDC2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC4 PB PB NDC3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD1 NDD1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD2 NDD2 PB NDD1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD3 NDD3 PB NDD2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDD4 PB PB NDD3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LEG INTO THE PAIR
* Built like the loop diode, at twice its W/L, and interleaved with it. Only this leg is cascoded,
* to leave the diode its headroom at 1.62 V.
XPLA1 NLA1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out unit, 12.5 nA a string
XPLA2 NLA2 PL NLA1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA3 NLA3 PL NLA2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLA4 NP3 PL NLA3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB1 NLB1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB2 NLB2 PL NLB1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB3 NLB3 PL NLB2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLB4 NP3 PL NLB3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC1 NLC1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC2 NLC2 PL NLC1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC3 NLC3 PL NLC2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLC4 NP3 PL NLC3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD1 NLD1 PL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD2 NLD2 PL NLD1 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD3 NLD3 PL NLD2 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD4 NP3 PL NLD3 VDD sky130_fd_pr__pfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3C SU PC NP3 VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out cascode's W/L at 16x its area

* CASCODE BIAS
* The weak pfet diode drops about 0.2 V more than a unit, which sets the
* fan-out units' drain-source voltage.
XN5 PC SU VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy of XN1
XPCA NPC1 PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series, W/L 1/48 against the unit's 1/8
XPCB NPC2 PC NPC1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCC PC PC NPC2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alc_reference
