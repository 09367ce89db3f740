.subckt alc_receiver IN RET VSS

* LOCAL DIODE
* The upper device is 4x wider with its gate on IN, so it holds the lower drain
* a few UT above VSS and the pair acts as one long diode with a high output
* resistance. The OTA's tail must copy IN with this same pair, never a plain nfet.
XM1 NDIODE IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 64 um2 for 0.6% pair sigma, moderate inversion at 250 nA
XM2 IN IN NDIODE VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ self-cascode, 64x the lower W/L

* OBSERVATION REPLICA
XM3 NREPLICA IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to XM1, ABBA with it
XM4 RET IN NREPLICA VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ equal to XM2, holds NREPLICA against RET swing

.ends alc_receiver
