.subckt alc_receiver IN RET VSS

* LOCAL DIODE
* The upper device is 4x wider with its gate on IN, so it holds the lower drain
* a few UT above VSS and the pair acts as one long diode with a high output
* resistance. The OTA's tail must copy IN with this same pair, never a plain nfet.
* The lower devices are drawn as W 2 um fingers. The PDK models such a finger
* pair about 6 mV above one W 4 um device at 250 nA, so a copy of IN must use
* the same fingers.
XM1A NDIODE IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ with XM1B 64 um2 for 0.6% pair sigma, moderate inversion at 250 nA
XM1B NDIODE IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ outer finger of A B B A
XM2A IN IN NDIODE VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ self-cascode, with XM2B 64x the lower W/L
XM2B IN IN NDIODE VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ shares its drain with XM2A

* OBSERVATION REPLICA
XM3A NREPLICA IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ equal to XM1A, inner finger of A B B A
XM3B NREPLICA IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29  $ shares its drain with XM3A
XM4A RET IN NREPLICA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ equal to XM2A, holds NREPLICA against RET swing
XM4B RET IN NREPLICA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ equal to XM2B

.ends alc_receiver
