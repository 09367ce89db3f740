alcbiastree consumer ground shift: branch 0 delivered into a receiver whose ground moves by +-50 mV
.param vdd=1.8

* The consumers' ground moves against the core's while the supply stays put: 0 V until 400 us, then
* +50 mV, then -50 mV, with 10 us edges through the ground line's resistance.
VSUP vsup 0 {vdd}
RSUP vsup vdd 2
VSHIFT shift 0 PWL(0 0 400u 0 410u 50m 560u 50m 570u -50m 720u -50m)
RSHIFT shift gnd0 1

* CORE AND LINES
.include spice/alc_core.spice
.include spice/alc_line.spice
.include spice/alc_receiver.spice

XCORE vdd 0 pd trimlo trimlo trimlo trimlo trimhi rdy out0 out1 out2 out3 out4 out5 rr alc_core
XPDTIE 0 0 vdd vdd pd_high pd sky130_fd_sc_hd__conb_1
XTRIMTIE 0 0 vdd vdd trimhi trimlo sky130_fd_sc_hd__conb_1
XRDY rdy 0 0 vdd vdd rdy_logic sky130_fd_sc_hd__buf_2
CRDY rdy_logic 0 5f

* RR INTO AN NFET DIODE
* The window's RR diode unit, its next stage in idle and in a run.
XRRLOWER rrmid rr 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRUPPER rr rr rrmid 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XL0 out0 far0 gnd0 alc_line
XL1 out1 far1 0 alc_line
XL2 out2 far2 0 alc_line
XL3 out3 far3 0 alc_line
XL4 out4 far4 0 alc_line
XL5 out5 far5 0 alc_line
VB0 far0 in0 0
VB1 far1 in1 0
VB2 far2 in2 0
VB3 far3 in3 0
VB4 far4 in4 0
VB5 far5 in5 0

* DISTRIBUTED CURRENT
* Branch 0's receiver and the OTA tail that copies it sit on the shifted ground, and so does
* their substrate, which the local taps tie to it.
XRX0 in0 ret0 gnd0 alc_receiver
XRX1 in1 ret1 0 alc_receiver
XRX2 in2 ret2 0 alc_receiver
XRX3 in3 ret3 0 alc_receiver
XRX4 in4 ret4 0 alc_receiver

XTAILS1 tailstack1 in0 gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD1 tailmid in0 tailstack1 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS2 tailstack2 in0 gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD2 tailmid in0 tailstack2 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS3 tailstack3 in0 gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD3 tailmid in0 tailstack3 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS4 tailstack4 in0 gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD4 tailmid in0 tailstack4 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILUPA tailsink in0 tailmid gnd0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
XTAILUPB tailsink in0 tailmid gnd0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
VTAIL tailnode tailsink 0
XTAILLOAD tailnode tailnode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PLAIN GATE-VOLTAGE MIRROR, FOR COMPARISON
* Branch 5 sets a gate voltage on a receiver at the core's ground, and that voltage is carried over a
* second line to a copy with the tail's structure on the shifted ground. Not part of the IP.
XRX5 in5 ret5 0 alc_receiver
XGATE in5 plaingate 0 alc_line
XPLAINS1 plainstack1 plaingate gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAIND1 plainmid plaingate plainstack1 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAINS2 plainstack2 plaingate gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAIND2 plainmid plaingate plainstack2 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAINS3 plainstack3 plaingate gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAIND3 plainmid plaingate plainstack3 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAINS4 plainstack4 plaingate gnd0 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAIND4 plainmid plaingate plainstack4 gnd0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XPLAINUPA plainsink plaingate plainmid gnd0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
XPLAINUPB plainsink plaingate plainmid gnd0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
VPLAIN plainnode plainsink 0
XPLAINLOAD plainnode plainnode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 0.5u 720u uic
meas tran branch_level avg i(VB0) from=350u to=400u
meas tran branch_up avg i(VB0) from=510u to=560u
meas tran branch_down avg i(VB0) from=670u to=720u
meas tran tail_level avg i(VTAIL) from=350u to=400u
meas tran tail_up avg i(VTAIL) from=510u to=560u
meas tran tail_down avg i(VTAIL) from=670u to=720u
meas tran plain_level avg i(VPLAIN) from=350u to=400u
meas tran plain_up avg i(VPLAIN) from=510u to=560u
meas tran plain_down avg i(VPLAIN) from=670u to=720u

* FIGURES, +50 MV THEN -50 MV
let branch_change_pct = 100*abs(branch_up/branch_level - 1)
print branch_change_pct
let branch_change_pct = 100*abs(branch_down/branch_level - 1)
print branch_change_pct
let tail_change_pct = 100*(tail_up/tail_level - 1)
print tail_change_pct
let tail_change_pct = 100*(tail_down/tail_level - 1)
print tail_change_pct
let plain_change_pct = 100*(plain_up/plain_level - 1)
print plain_change_pct
let plain_change_pct = 100*(plain_down/plain_level - 1)
print plain_change_pct
.endc
.end
