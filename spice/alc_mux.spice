.subckt alc_mux VDD VSS RET0 RET1 RET2 RET3 RET4 RET5 RR SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 TPEN CMPEN HEN TP CMP

* SELECT INVERTERS
* The selects are static, so every inverter has L = 0.5 for low leakage.
XMIN0 sel0_n SEL0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0 sel0_n SEL0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 sel1_n SEL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 sel1_n SEL1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 sel2_n SEL2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 sel2_n SEL2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 sel3_n SEL3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 sel3_n SEL3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4 sel4_n SEL4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 sel4_n SEL4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN5 sel5_n SEL5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP5 sel5_n SEL5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN6 sel6_n SEL6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP6 sel6_n SEL6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINT tpen_n TPEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPT tpen_n TPEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINC cmpen_n CMPEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIPC cmpen_n CMPEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINH hen_n HEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 1 clears its gate pad
XMIPH hen_n HEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bypass

* BRANCH GATES
* An open branch nfet sees Vgs = 0 between OBS at 0.9 V and a grounded RET, and it sets the
* bus leakage (about 8 pA each at ff 70 C). L = 0.5 conducts better than 0.25 or 0.35 here
* because of the reverse short-channel effect. The branch pfet is held off by about a volt
* whenever RET is the low side, so it can stay short.
XMN0 RET0 SEL0 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP0 RET0 sel0_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open
XMN1 RET1 SEL1 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP1 RET1 sel1_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open
XMN2 RET2 SEL2 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP2 RET2 sel2_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open
XMN3 RET3 SEL3 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP3 RET3 sel3_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open
XMN4 RET4 SEL4 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP4 RET4 sel4_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open
XMN5 RET5 SEL5 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for drop, L=0.5 for leakage
XMP5 RET5 sel5_n OBS VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always reverse biased when open

* REFERENCE GATE
* Keep the pfets of SEL6 and TPEN at L = 0.25. The L = 0.15 bin leaks about 3 nA/um at
* Vgs = 0 and ff 70 C, and an open SEL6 has the idle RR at VDD on one side.
XMN6 RR SEL6 OBS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ helps at ff, off by 0.9 V when open
XMP6 RR sel6_n OBS VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries RR at ss_cold, see above

* OUTPUT GATES
XMNT OBS TPEN TP VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ branch drop at ss_cold
XMPT OBS tpen_n TP VDD sky130_fd_pr__pfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries RR at ss_cold, see above
XMNC OBS CMPEN CMP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CMP sits high, pfet does the work
XMPC OBS cmpen_n CMP VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, idle CMP floats near VDD

* HOLD RAMP
* RAMP follows HEN through the resistor string, with a time constant of about 37 us rising and 54 us
* falling, because the pfet bypasses the last third of the string while HEN is high. The holds follow
* RAMP less a VGS, so each RET line rises and falls over about 50 us without a clock, and RAMP ends at
* VSS in idle. The capacitor is nfet gate area, which is inverted over the range where the RET lines
* move.
XRISE1 RAMP ramp1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ 18 segments of 286 kohm, 5.2 Mohm
XRISE2 ramp1 ramp2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE3 ramp2 ramp3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE4 ramp3 ramp4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE5 ramp4 ramp5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE6 ramp5 ramp6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE7 ramp6 ramp7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE8 ramp7 ramp8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE9 ramp8 ramp9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE10 ramp9 ramp10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE11 ramp10 ramp11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE12 ramp11 ramp12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE13 ramp12 ramp13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE14 ramp13 ramp14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE15 ramp14 ramp15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE16 ramp15 ramp16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE17 ramp16 ramp17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRISE18 ramp17 ramp_rise VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL1 ramp_rise fall1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ 7 more, 2.0 Mohm, bypassed while HEN is high
XFALL2 fall1 fall2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL3 fall2 fall3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL4 fall3 fall4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL5 fall4 fall5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL6 fall5 fall6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XFALL7 fall6 HEN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XBYPASS ramp_rise hen_n HEN VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes VDD, off once HEN falls
XRAMPCAP1 VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three of 300 um2, about 7.5 pF in all
XRAMPCAP2 VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRAMPCAP3 VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* HOLD BUS
* Five times the window's CMP diode in W/L at L = 4, so the bus carries five held lines at CMP's level
* and, with CMP on the bus, six lines at the same level. A 20/4 finger reads within a few mV of the CMP
* diode's 8/20 fingers at the same current density at every corner.
XBUS1 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ six of 20/4
XBUS2 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBUS3 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBUS4 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBUS5 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBUS6 BUS BUS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CMP ON THE BUS
* While HEN is high and CMPEN low, so that CMP waits at the level that RET0 is held at.
XCMPHOLD1 CMP cmpen_n cmp_hold VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries CMP diode's share
XCMPHOLD2 cmp_hold HEN BUS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINE HOLDS
* A follower on RAMP over a switch that opens while the line is selected. The follower is wide, so
* that its VGS at 250 nA leaves it in triode at the bus level once RAMP is up at every corner.
XHOLD0 hold0 RAMP RET0 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, W/L 16
XHSEL0 BUS sel0_n hold0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for charge
XHOLD1 hold1 RAMP RET1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSEL1 BUS sel1_n hold1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD2 hold2 RAMP RET2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSEL2 BUS sel2_n hold2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD3 hold3 RAMP RET3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSEL3 BUS sel3_n hold3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD4 hold4 RAMP RET4 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSEL4 BUS sel4_n hold4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD5 hold5 RAMP RET5 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSEL5 BUS sel5_n hold5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alc_mux
