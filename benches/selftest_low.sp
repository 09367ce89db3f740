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

* FAULT ON BRANCH 2
* A self-cascoded pair of about 0.45 times the local diode, scaled by length
* since narrow nfets do not scale by width here, takes about 31% of the
* delivered branch at every corner.
VHOLD in2 holdtop 0
XHOLDUP holdtop in2 holdmid 0 sky130_fd_pr__nfet_01v8 W=16 L=2.44 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The kit's nfet bins stop at L = 20 um, so the long lower device is a stack of two.
XHOLDLOWA holdmid in2 holdstack 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDLOWB holdstack in2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
tran 0.2u 1.2m uic

* PASS BITS AND SELF-TEST TIME
meas tran supply find v(vdd) at=1.19m
let half = supply/2
meas tran p0 find v(pass0) at=1.19m
meas tran p1 find v(pass1) at=1.19m
meas tran p2 find v(pass2) at=1.19m
meas tran p3 find v(pass3) at=1.19m
meas tran p4 find v(pass4) at=1.19m
meas tran p5 find v(pass5) at=1.19m
* let passed = (p0 gt half) + (p1 gt half) + (p2 gt half) + (p3 gt half) + (p4 gt half) + (p5 gt half)
* ONLY THE HELD BRANCH FAILS
let caught = (p2 lt half)*(p0 gt half)*(p1 gt half)*(p3 gt half)*(p4 gt half)*(p5 gt half)
print caught

* HELD LEVEL
meas tran delivered avg i(VB2) from=420u to=500u
meas tran diverted avg i(VHOLD) from=420u to=500u
let held_pct = 100*(delivered - diverted)/delivered
print held_pct
.endc
.end
