alcbiastree self-test with branch 2 held near 131% of its fault-free value
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout; start rises at 520 us.
VSTART startsource 0 PWL(0 0 520u 0 520.005u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1

* FAULT ON BRANCH 2
* A second, bench-only core tracks the corner. Its branch 0 is mirrored down
* to about 31% by length and added into IN2 by a pfet mirror.
XCORE2 vsup 0 pd2 trimlo2 trimlo2 trimlo2 trimlo2 trimhi2 rdy2 extra0 extra1 extra1 extra1 extra1 extra1 rr2 alc_core
XPDTIE2 0 0 vsup vsup pd2_high pd2 sky130_fd_sc_hd__conb_1
XTRIMTIE2 0 0 vsup vsup trimhi2 trimlo2 sky130_fd_sc_hd__conb_1
XRDY2 rdy2 0 0 vsup vsup rdy2_logic sky130_fd_sc_hd__buf_2
XSPARE extra1 extra1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Its RR runs into the window's RR diode unit, as the chip's does.
XRR2LOWER rr2mid rr2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR2UPPER rr2 rr2 rr2mid 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XADDDIODE extra0 addreplica 0 alc_receiver
XADDUP addsink extra0 addmid 0 sky130_fd_pr__nfet_01v8 W=16 L=3.58 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The kit's nfet bins stop at L = 20 um, so the long lower device is a stack of three.
XADDLOWA addmid extra0 addstack1 0 sky130_fd_pr__nfet_01v8 W=4 L=18.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADDLOWB addstack1 extra0 addstack2 0 sky130_fd_pr__nfet_01v8 W=4 L=18.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADDLOWC addstack2 extra0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=18.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XADDPD addsink addsink vsup vsup sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XADDPM addout addsink vsup vsup sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VADD addout in2 0

* The pass bits and an 80 us average are read, so the step limit is 1 us.
.option klu

.control
tran 1u 1.2m uic
set pass_time = 1.19m
set held_branch = 2
set held_ammeter = VB2
set before_from = 420u
set before_to = 500u
let extra = i(VADD)
.endc
.include benches/measure/pass_bits.spice
.include benches/measure/held.spice
.end
