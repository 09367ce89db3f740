.subckt alc_startup VDD VSS PD PB PC SU PL RDY

* RUN DETECTOR
* A weak PB copy pulls DET up once the reference runs. The pull-down is an
* off nfet, only a leak: a pull-down mirrored from SU latched the injector on
* at ff_hot, since injection raises SU. DET is held at VSS at power-up by its
* capacitor, and in power-down by XN8.
XP1 DET PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak copy of a unit
XN1 DET VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leak only; not L=20, whose ss bin stalls ngspice at power-up
XC1 DET VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF against the gate coupling of XP2

* INJECTOR
* Feeds the reference's diode node while DET is low, then shuts off. XP5
* opens its source in power-down, where DET is held low and the injector
* would otherwise conduct fully into the SU clamp.
XP5 NINJ PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ four times the injector's W/L
XP2 NINJ2 DET NINJ VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ a few hundred nA at turn-on

* LOOP DIODE TIED TO PB UNTIL THE INJECTOR STOPS
* The injector drives SU far above its running level until PB, slowed by
* the fan-out's gates, has come down. Left alone, the loop's own diode PL
* falls much faster and passes its running level, and the loop then carries
* the branches some 13% high for tens of microseconds at ff_hot. Tied to PB,
* PL falls with it. The tie and the injector's series switch both open as
* DETB falls, so the loop is let go while PB is still above PL's running
* level and settles from there. In power-down the tie is closed, and PB at
* VDD holds PL up to an nfet threshold below it (1.5 V at ff_hot).
XN9 PL DETB PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate 0.9 V below both ends once open; L 1 as the holds
XN10 SU DETB NINJ2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stops the injector at the inverter's threshold, not a pfet threshold below VDD

* READY OUTPUT
XP3 DETB DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, so a slow DET costs little crowbar
XN3 DETB DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 RDY DETB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off for the whole of power-down; L 0.15 leaked tens of nA at ff_hot
XN4 RDY DETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN HOLDS
* PB and PC at VDD turn off every pfet of the reference and the fan-out, and
* SU and DET at VSS leave the injector ready to fire at release. Every device
* is L = 1, which leaks femtoamps where L = 0.15 leaks nanoamps at ff_hot.
XP6 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ PD inverted for the pfet holds
XN6 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 us into PB's 10 pF
XP8 PC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7 SU PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN8 DET PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends alc_startup
