alcbiastree power-down: the core runs, sleeps with PD high for 1 ms and is woken, branches into their local diodes
.param vdd=1.8

* SUPPLIES, 10 US RAMP
* The core's supply port has its own ammeter. The PD driver and the RDY load are the chip's
* cells, on a supply of their own.
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
VIDD vdd vdd_core 0
VLOGIC logicsource 0 PWL(0 0 10u {vdd})
RLOGIC logicsource vlogic 2

* PD PIN
* High from 400 us to 1400 us, 5 ns edges through 1 kohm into the chip's buffer.
VPD pdsource 0 PWL(0 0 400u 0 400.005u {vdd} 1400u {vdd} 1400.005u 0)
RPD pdsource pd_logic 1k
XPDBUF pd_logic 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* CORE AND RECEIVERS
.include spice/alc_core.spice
.include spice/alc_line.spice
.include spice/alc_receiver.spice

XCORE vdd_core 0 pd trimlo trimlo trimlo trimlo trimhi rdy out0 out1 out2 out3 out4 out5 rr alc_core
XTRIMTIE 0 0 vlogic vlogic trimhi trimlo sky130_fd_sc_hd__conb_1
XRDY rdy 0 0 vlogic vlogic rdy_logic sky130_fd_sc_hd__buf_2
CRDY rdy_logic 0 5f

* RR INTO AN NFET DIODE
* The window's RR diode unit, its next stage in idle and in a run.
XRRLOWER rrmid rr 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRUPPER rr rr rrmid 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XL0 out0 far0 0 alc_line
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

XRX0 in0 ret0 0 alc_receiver
XRX1 in1 ret1 0 alc_receiver
XRX2 in2 ret2 0 alc_receiver
XRX3 in3 ret3 0 alc_receiver
XRX4 in4 ret4 0 alc_receiver
XRX5 in5 ret5 0 alc_receiver

* The run goes on for 700 us after release, longer than the release row allows, so that a core
* which never starts again fails that row.
.control
save i(VIDD) i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5) v(pd)
tran 0.5u 2.1m uic
set awake_from = 350u
set awake_to = 400u
set asleep_from = 1300u
set asleep_to = 1400u
set final_from = 2050u
set final_to = 2100u
.endc
.include benches/measure/powerdown.spice
.end
