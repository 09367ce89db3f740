.subckt alc_receiver IN RET VSS

* LOCAL DIODE
* The upper device is 64x the lower W/L with its gate on IN, so it holds the
* lower drain a few UT above VSS and the pair acts as one long diode with a high
* output resistance.
* The lower device is four stacks of two W 2 um L 16 um fingers (W/L 0.25,
* 256 um2), since the kit's nfet bins stop at L = 20 um. The PDK models such
* fingers and stacks apart from one wide device, so a copy of IN must use this
* exact structure.
XM1S1 MD1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ 4x the area of a W 4 um L 16 um device for 0.5% copy sigma
XM1D1 NDIODE IN MD1 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ drain half of the stack
XM1S2 MD2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1D2 NDIODE IN MD2 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1S3 MD3 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1D3 NDIODE IN MD3 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1S4 MD4 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1D4 NDIODE IN MD4 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2A IN IN NDIODE VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ self-cascode, with XM2B 64x the lower W/L
XM2B IN IN NDIODE VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ shares its drain with XM2A

* OBSERVATION REPLICA
XM3S1 MR1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ equal to XM1, cross-coupled with it
XM3D1 NREPLICA IN MR1 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3S2 MR2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3D2 NREPLICA IN MR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3S3 MR3 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3D3 NREPLICA IN MR3 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3S4 MR4 IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3D4 NREPLICA IN MR4 VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4A RET IN NREPLICA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ equal to XM2A, holds NREPLICA against RET swing
XM4B RET IN NREPLICA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ equal to XM2B

.ends alc_receiver
