alcbiastree self-test with branch 2 held near 69% of its fault-free value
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
* A self-cascoded pair of about 0.45 times the local diode, scaled by length
* since narrow nfets do not scale by width here, takes about 31% of the
* delivered branch at every corner.
VHOLD in2 holdtop 0
XHOLDUP holdtop in2 holdmid 0 sky130_fd_pr__nfet_01v8 W=16 L=2.44 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The kit's nfet bins stop at L = 20 um, so the long lower device is a stack of two.
XHOLDLOWA holdmid in2 holdstack 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDLOWB holdstack in2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The pass bits and an 80 us average are read, so the step limit is 1 us.
.option klu

.control
tran 1u 1.2m uic
set pass_time = 1.19m
set held_branch = 2
set held_ammeter = VB2
set before_from = 420u
set before_to = 500u
let extra = -i(VHOLD)
.endc
.include benches/measure/pass_bits.spice
.include benches/measure/held.spice
.end
