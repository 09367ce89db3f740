* CORE AND RECEIVERS
.include spice/alc_core.spice
.include spice/alc_line.spice
.include spice/alc_receiver.spice

XCORE vdd 0 pd trimlo trimlo trimlo trimlo trimhi rdy out0 out1 out2 out3 out4 out5 rr alc_core
XPDTIE 0 0 vdd vdd pd_high pd sky130_fd_sc_hd__conb_1

* Untrimmed, code 16
XTRIMTIE 0 0 vdd vdd trimhi trimlo sky130_fd_sc_hd__conb_1
XRDY rdy 0 0 vdd vdd rdy_logic sky130_fd_sc_hd__buf_2
CRDY rdy_logic 0 5f

* RR INTO AN NFET DIODE
* The window's RR diode unit, its next stage in idle and in a run.
VRR rr rrload 0
XRRLOWER rrmid rrload 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRUPPER rrload rrload rrmid 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XL0 out0 far0 0 alc_line
XL1 out1 far1 0 alc_line
XL2 out2 far2 0 alc_line
XL3 out3 far3 0 alc_line
XL4 out4 far4 0 alc_line
XL5 out5 far5 0 alc_line

* Branch ammeters, one per consumer
VB0 far0 in0 0
VB1 far1 in1 0
VB2 far2 in2 0
VB3 far3 in3 0
VB4 far4 in4 0
VB5 far5 in5 0

XRX0 in0 ret0 0 alc_receiver
XRX1 in1 ret1 0 alc_receiver
XRX2 in2 ret2 0 alc_receiver
XRX3 in3 ret3 0 alc_receiver
XRX4 in4 ret4 0 alc_receiver
XRX5 in5 ret5 0 alc_receiver
