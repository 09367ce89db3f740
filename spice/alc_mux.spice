.subckt alc_mux VDD VSS RET0 RET1 RET2 RET3 RET4 RET5 RR SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 TPEN CMPEN TP CMP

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

.ends alc_mux
