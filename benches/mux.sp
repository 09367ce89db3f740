alc_mux observation mux: switch drops, RR into the test pin and open-switch leakage
.include spice/alc_core.spice
.include spice/alc_line.spice
.include spice/alc_receiver.spice
.include spice/alc_window.spice
.param vdd=1.8 vtp=0.9

* SUPPLY, 10 US RAMP
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
VMUXDD vdd vdd_mux 0

* CORE, LINES AND RECEIVERS
* The mux sees its real sources: the receivers' replicas at the far end of the
* return lines, and the fan-out's RR replica behind its own RREN switch.
XCORE vdd 0 pd trimlo trimlo trimlo trimlo trimhi rdy out0 out1 out2 out3 out4 out5 rr alc_core
XPDTIE 0 0 vdd vdd pd_high pd sky130_fd_sc_hd__conb_1
XTRIMTIE 0 0 vdd vdd trimhi trimlo sky130_fd_sc_hd__conb_1
XRDY rdy 0 0 vdd vdd rdy_logic sky130_fd_sc_hd__buf_2

XOUTLINE0 out0 in0 0 alc_line
XOUTLINE1 out1 in1 0 alc_line
XOUTLINE2 out2 in2 0 alc_line
XOUTLINE3 out3 in3 0 alc_line
XOUTLINE4 out4 in4 0 alc_line
XOUTLINE5 out5 in5 0 alc_line

XRX0 in0 retfar0 0 alc_receiver
XRX1 in1 retfar1 0 alc_receiver
XRX2 in2 retfar2 0 alc_receiver
XRX3 in3 retfar3 0 alc_receiver
XRX4 in4 retfar4 0 alc_receiver
XRX5 in5 retfar5 0 alc_receiver

XRETLINE0 retfar0 ret0 0 alc_line
XRETLINE1 retfar1 ret1 0 alc_line
XRETLINE2 retfar2 ret2 0 alc_line
XRETLINE3 retfar3 ret3 0 alc_line
XRETLINE4 retfar4 ret4 0 alc_line
XRETLINE5 retfar5 ret5 0 alc_line

* MUX UNDER TEST
* Ammeters on the ports that carry the observed current.
VRET0 ret0 ret0_mux 0
VRR rr rr_mux 0
VCMP cmp cmp_mux 0
XMUX vdd_mux 0 ret0_mux ret1 ret2 ret3 ret4 ret5 rr_mux sel0 sel1 sel2 sel3 sel4 sel5 sel6 tpen cmpen
+ tp cmp_mux alc_mux

* WINDOW ON CMP AND RR
XWIN vdd 0 wen rren_b cmp rr above_lo above_hi alc_window
XBLO above_lo 0 0 vdd vdd lo_logic sky130_fd_sc_hd__buf_2
XBHI above_hi 0 0 vdd vdd hi_logic sky130_fd_sc_hd__buf_2

* TESTER ON TP, HELD AT VTP THROUGH 5 KOHM AND 5 PF
VTESTER tester 0 {vtp}
VTP tester tpwire 0
RTP tpwire tp 5k
CTP tp 0 5p

* SELECT DRIVE
* The sequencer's output buffers, fed with 5 ns edges. All switches are open
* for 10 us between steps, as between two codes of the sequencer.
*   60 us   branch 0 to TP (observe, msel = 0)
*   100 us  RR to TP, RREN high (observe, msel = 6)
*   140 us  RREN and WEN high (warm-up of the self-test)
*   150 us  branch 0 to CMP (self-test slot 0)
VSEL0 sel0_a 0 PWL(0 0 60u 0 60.005u {vdd} 90u {vdd} 90.005u 0 150u 0 150.005u {vdd})
VSEL6 sel6_a 0 PWL(0 0 100u 0 100.005u {vdd} 130u {vdd} 130.005u 0)
VTPEN tpen_a 0 PWL(0 0 60u 0 60.005u {vdd} 90u {vdd} 90.005u 0 100u 0 100.005u {vdd} 130u {vdd} 130.005u 0)
VCMPEN cmpen_a 0 PWL(0 0 150u 0 150.005u {vdd})
VRREN rren_a 0 PWL(0 0 100u 0 100.005u {vdd} 130u {vdd} 130.005u 0 140u 0 140.005u {vdd})
VWEN wen_a 0 PWL(0 0 140u 0 140.005u {vdd})

XOSEL0 sel0_a 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
XOSEL1 0 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
XOSEL2 0 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
XOSEL3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
XOSEL4 0 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
XOSEL5 0 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
XOSEL6 sel6_a 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
XOTPEN tpen_a 0 0 vdd vdd tpen sky130_fd_sc_hd__buf_2
XOCMPEN cmpen_a 0 0 vdd vdd cmpen sky130_fd_sc_hd__buf_2
XORREN rren_a 0 0 vdd vdd rren sky130_fd_sc_hd__buf_2
XORRENB rren_a 0 0 vdd vdd rren_b sky130_fd_sc_hd__inv_2
XOWEN wen_a 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

.control
save v(tp) v(ret0_mux) v(rr_mux) v(cmp_mux) i(VTP) i(VRET0) i(VRR) i(VCMP) i(VMUXDD)
tran 1u 180u

* IDLE, ALL SWITCHES OPEN
meas tran idle_a avg i(VMUXDD) from=50u to=60u
let supply_na = idle_a*1e9
print supply_na

* BRANCH 0 TO TP
* What enters from TP and does not reach RET0 leaks out of the bus through an open switch.
meas tran pin_branch_a avg i(VTP) from=80u to=90u
meas tran line_branch_a avg i(VRET0) from=80u to=90u
meas tran pin_branch_v avg v(tp) from=80u to=90u
meas tran line_branch_v avg v(ret0_mux) from=80u to=90u
let tp_na = pin_branch_a*1e9
print tp_na
let leak_na = abs(pin_branch_a + line_branch_a)*1e9
print leak_na
let ret_drop_v = pin_branch_v - line_branch_v
print ret_drop_v

* RR TO TP
meas tran pin_rr_a avg i(VTP) from=120u to=130u
meas tran source_rr_a avg i(VRR) from=120u to=130u
meas tran pin_rr_v avg v(tp) from=120u to=130u
meas tran source_rr_v avg v(rr_mux) from=120u to=130u
let rr_tp_na = -pin_rr_a*1e9
print rr_tp_na
let leak_na = abs(pin_rr_a + source_rr_a)*1e9
print leak_na
let rr_drop_v = source_rr_v - pin_rr_v
print rr_drop_v

* BRANCH 0 TO CMP
meas tran window_cmp_a avg i(VCMP) from=170u to=180u
meas tran line_cmp_a avg i(VRET0) from=170u to=180u
meas tran window_cmp_v avg v(cmp_mux) from=170u to=180u
meas tran line_cmp_v avg v(ret0_mux) from=170u to=180u
let leak_na = abs(window_cmp_a + line_cmp_a)*1e9
print leak_na
let cmp_drop_v = window_cmp_v - line_cmp_v
print cmp_drop_v
.endc

.end
