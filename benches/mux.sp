alc_mux observation mux: switch drops, RR into the test pin, open-switch leakage and the line holds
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
* return lines, and the fan-out's always-on RR unit, which the window steers.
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

* CONSUMERS ON LINES 0 AND 1
* Each copies its IN with the receiver's own structure under an OTA-like pfet
* load: line 0 is selected first, and line 1 is held through slot 0.
XTAIL0S1 tail0stack1 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0D1 tail0mid in0 tail0stack1 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0S2 tail0stack2 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0D2 tail0mid in0 tail0stack2 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0S3 tail0stack3 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0D3 tail0mid in0 tail0stack3 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0S4 tail0stack4 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0D4 tail0mid in0 tail0stack4 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL0UPA tail0sink in0 tail0mid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
XTAIL0UPB tail0sink in0 tail0mid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
VTAIL0 tail0node tail0sink 0
XTAIL0LOAD tail0node tail0node vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL1S1 tail1stack1 in1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1D1 tail1mid in1 tail1stack1 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1S2 tail1stack2 in1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1D2 tail1mid in1 tail1stack2 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1S3 tail1stack3 in1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1D3 tail1mid in1 tail1stack3 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1S4 tail1stack4 in1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1D4 tail1mid in1 tail1stack4 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAIL1UPA tail1sink in1 tail1mid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
XTAIL1UPB tail1sink in1 tail1mid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
VTAIL1 tail1node tail1sink 0
XTAIL1LOAD tail1node tail1node vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MUX UNDER TEST
* Ammeters on the ports that carry the observed current.
VRET0 ret0 ret0_mux 0
VRR rr rr_mux 0
VCMP cmp cmp_mux 0
XMUX vdd_mux 0 ret0_mux ret1 ret2 ret3 ret4 ret5 rr_mux sel0 sel1 sel2 sel3 sel4 sel5 sel6 tpen cmpen
+ hen tp cmp_mux alc_mux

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
* The sequencer's output buffers, fed with 5 ns edges, in the sequencer's order
* from 200 us, when the core has started at every corner. All switches are
* open for 10 us between observe codes, and a run has its warm-up of eight
* 10 us cycles and slots of eight.
*   200 us  branch 0 to TP (observe, msel = 0)
*   240 us  RR to TP, RREN_B low (observe, msel = 6)
*   280 us  RREN_B low, WEN and HEN high (warm-up)
*   360 us  branch 0 to CMP (slot 0)
*   440 us  branch 1 to CMP (slot 1)
*   520 us  end of the run, every hold ramps down
VSEL0 sel0_a 0 PWL(0 0 200u 0 200.005u {vdd} 230u {vdd} 230.005u 0 360u 0 360.005u {vdd} 440u {vdd} 440.005u 0)
VSEL1 sel1_a 0 PWL(0 0 440u 0 440.005u {vdd} 520u {vdd} 520.005u 0)
VSEL6 sel6_a 0 PWL(0 0 240u 0 240.005u {vdd} 270u {vdd} 270.005u 0)
VTPEN tpen_a 0 PWL(0 0 200u 0 200.005u {vdd} 230u {vdd} 230.005u 0 240u 0 240.005u {vdd} 270u {vdd} 270.005u 0)
VCMPEN cmpen_a 0 PWL(0 0 360u 0 360.005u {vdd} 520u {vdd} 520.005u 0)
VRREN rren_a 0 PWL(0 0 240u 0 240.005u {vdd} 270u {vdd} 270.005u 0 280u 0 280.005u {vdd} 520u {vdd} 520.005u 0)
VWEN wen_a 0 PWL(0 0 280u 0 280.005u {vdd} 520u {vdd} 520.005u 0)
VHEN hen_a 0 PWL(0 0 280u 0 280.005u {vdd} 520u {vdd} 520.005u 0)

XOSEL0 sel0_a 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
XOSEL1 sel1_a 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
XOSEL2 0 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
XOSEL3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
XOSEL4 0 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
XOSEL5 0 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
XOSEL6 sel6_a 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
XOTPEN tpen_a 0 0 vdd vdd tpen sky130_fd_sc_hd__buf_2
XOCMPEN cmpen_a 0 0 vdd vdd cmpen sky130_fd_sc_hd__buf_2
XORRENB rren_a 0 0 vdd vdd rren_b sky130_fd_sc_hd__inv_2
XOWEN wen_a 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
XOHEN hen_a 0 0 vdd vdd hen sky130_fd_sc_hd__buf_2

.control
save v(tp) v(ret0_mux) v(retfar0) v(retfar1) v(rr_mux) v(cmp_mux)
+ i(VTP) i(VRET0) i(VRR) i(VCMP) i(VMUXDD) i(VTAIL0) i(VTAIL1)
tran 0.2u 800u

* IDLE, ALL SWITCHES OPEN
meas tran idle_a avg i(VMUXDD) from=190u to=200u
let supply_na = idle_a*1e9
print supply_na

* BRANCH 0 TO TP
* What enters from TP and does not reach RET0 leaks out of the bus through an open switch.
meas tran pin_branch_a avg i(VTP) from=220u to=230u
meas tran line_branch_a avg i(VRET0) from=220u to=230u
meas tran pin_branch_v avg v(tp) from=220u to=230u
meas tran line_branch_v avg v(ret0_mux) from=220u to=230u
let tp_na = pin_branch_a*1e9
print tp_na
let leak_na = abs(pin_branch_a + line_branch_a)*1e9
print leak_na
let ret_drop_v = pin_branch_v - line_branch_v
print ret_drop_v

* RR TO TP
meas tran pin_rr_a avg i(VTP) from=260u to=270u
meas tran source_rr_a avg i(VRR) from=260u to=270u
meas tran pin_rr_v avg v(tp) from=260u to=270u
meas tran source_rr_v avg v(rr_mux) from=260u to=270u
let rr_tp_na = -pin_rr_a*1e9
print rr_tp_na
let leak_na = abs(pin_rr_a + source_rr_a)*1e9
print leak_na
let rr_drop_v = source_rr_v - pin_rr_v
print rr_drop_v

* BRANCH 0 TO CMP
* Slot 0 samples its window in its last two cycles.
meas tran window_cmp_a avg i(VCMP) from=420u to=440u
meas tran line_cmp_a avg i(VRET0) from=420u to=440u
meas tran window_cmp_v avg v(cmp_mux) from=420u to=440u
meas tran line_cmp_v avg v(ret0_mux) from=420u to=440u
let leak_na = abs(window_cmp_a + line_cmp_a)*1e9
print leak_na
let cmp_drop_v = window_cmp_v - line_cmp_v
print cmp_drop_v

* HOLD RAMP
* RET1 is held from the warm-up until slot 1. Its rise at the replica's drain
* is read from 10% to 90% of its level at the end of the warm-up, its settling
* as the time after HEN rises until it is within 10 mV of that level, and its
* fall from 90% to 10% after the run.
meas tran held_v avg v(retfar1) from=358u to=360u
let held_10 = 0.1*held_v
let held_90 = 0.9*held_v
let held_settled = held_v - 10m
meas tran rise_10 when v(retfar1)=held_10 rise=1 from=280u
meas tran rise_90 when v(retfar1)=held_90 rise=1 from=280u
meas tran rise_settled when v(retfar1)=held_settled rise=1 from=280u
meas tran fall_90 when v(retfar1)=held_90 fall=1 from=520u
meas tran fall_10 when v(retfar1)=held_10 fall=1 from=520u
let hold_rise_us = (rise_90 - rise_10)*1e6
print hold_rise_us
let hold_settle_us = (rise_settled - 280u)*1e6
print hold_settle_us
let hold_fall_us = (fall_10 - fall_90)*1e6
print hold_fall_us
print held_v

* RET STEPS WHEN A SEL CLOSES
* Each line at its replica's drain, at the far end of its line: the step is
* the 2 us average after the edge against the 2 us before it, and the kick
* the largest excursion in the 10 us after it. The kick lasts tens of ns,
* while the gate's own channel charge spreads into CMP.
meas tran before0 avg v(retfar0) from=358u to=360u
meas tran after0 avg v(retfar0) from=360u to=362u
meas tran high0 max v(retfar0) from=360u to=370u
meas tran low0 min v(retfar0) from=360u to=370u
meas tran before1 avg v(retfar1) from=438u to=440u
meas tran after1 avg v(retfar1) from=440u to=442u
meas tran high1 max v(retfar1) from=440u to=450u
meas tran low1 min v(retfar1) from=440u to=450u
let ret_step_mv = 1e3*abs(after0 - before0)
print ret_step_mv
let ret_step_mv = 1e3*abs(after1 - before1)
print ret_step_mv
let ret_kick_mv = 1e3*abs(high0 - before0)
if abs(low0 - before0) gt abs(high0 - before0)
  let ret_kick_mv = 1e3*abs(low0 - before0)
end
print ret_kick_mv
let ret_kick_mv = 1e3*abs(high1 - before1)
if abs(low1 - before1) gt abs(high1 - before1)
  let ret_kick_mv = 1e3*abs(low1 - before1)
end
print ret_kick_mv

* SUPPLY OF THE HOLDS
* During slot 1 the mux carries the five held lines. Idle is read after every
* ramp has ended.
meas tran run_a avg i(VMUXDD) from=500u to=520u
let run_supply_na = run_a*1e9
print run_supply_na
meas tran after_a avg i(VMUXDD) from=760u to=800u
let hold_idle_na = after_a*1e9
print hold_idle_na

* CONSUMER TAILS DURING THE RUN
* Largest deviation of either tail's 2 us averages from its level before the
* run, either sign, from the warm-up until the holds have ramped down.
meas tran tail0_before avg i(VTAIL0) from=272u to=280u
meas tran tail1_before avg i(VTAIL1) from=272u to=280u
let tail_dip_pct = 0
let window = 0
while window < 240
  let from = 280u + window*2u
  let to = from + 2u
  meas tran t0 avg i(VTAIL0) from=$&from to=$&to
  meas tran t1 avg i(VTAIL1) from=$&from to=$&to
  let d0 = abs(100*(t0/tail0_before - 1))
  let d1 = abs(100*(t1/tail1_before - 1))
  if d0 gt tail_dip_pct
    let tail_dip_pct = d0
  end
  if d1 gt tail_dip_pct
    let tail_dip_pct = d1
  end
  let window = window + 1
end
print tail_dip_pct
.endc

.end
