* WHOLE CIRCUIT WITH THE SEQUENCER
* The deck that includes this gives the start, msel and PD pin sources
* (start, msel0, msel1, msel2 and pd through their own source resistance),
* and VSUP, the chip's supply ahead of the IP's ammeter VIDD, for PD's driver.
.include spice/alc_logic.spice
.include spice/alcbiastree.spice

* SUPPLY, 10 US RAMP
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vddsource 2
VIDD vddsource vdd 0

* SELF-TEST CLOCK, 100 KHZ
VCLK clksrc 0 PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
RCLK clksrc clk 1k

XLOGIC vdd 0 clk start msel0 msel1 msel2 rdy pd above_lo above_hi pass0 pass1 pass2 pass3 pass4 pass5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 tpen cmpen rren_b wen hen alc_logic
XTOP vdd 0 pd trimlo trimlo trimlo trimlo trimhi rren_b wen hen sel0 sel1 sel2 sel3 sel4 sel5 sel6 tpen cmpen rdy above_lo above_hi
+ far0 far1 far2 far3 far4 far5 in0 in1 in2 in3 in4 in5 tp alcbiastree

* BRANCH AMMETERS AT THE CONSUMERS
VB0 far0 in0 0
VB1 far1 in1 0
VB2 far2 in2 0
VB3 far3 in3 0
VB4 far4 in4 0
VB5 far5 in5 0

* TRIM FROM THE CHIP'S FUSES, UNTRIMMED CODE 16
* Fed ahead of VIDD like the chip's other cells.
XTRIMTIE 0 0 vsup vsup trimhi trimlo sky130_fd_sc_hd__conb_1

* PASS BITS INTO THE CHIP'S LOGIC
* The chip's own cells and the OTA below are fed ahead of the IP's ammeter VIDD.
XPASSLOAD0 pass0 0 0 vsup vsup pass0_chip sky130_fd_sc_hd__buf_2
XPASSLOAD1 pass1 0 0 vsup vsup pass1_chip sky130_fd_sc_hd__buf_2
XPASSLOAD2 pass2 0 0 vsup vsup pass2_chip sky130_fd_sc_hd__buf_2
XPASSLOAD3 pass3 0 0 vsup vsup pass3_chip sky130_fd_sc_hd__buf_2
XPASSLOAD4 pass4 0 0 vsup vsup pass4_chip sky130_fd_sc_hd__buf_2
XPASSLOAD5 pass5 0 0 vsup vsup pass5_chip sky130_fd_sc_hd__buf_2

* TESTER ON TP, HELD AT VTP THROUGH 5 KOHM AND 5 PF
VTESTER tester 0 {vtp}
VTP tester tpwire 0
RTP tpwire tp 5k
CTP tp 0 5p

* OTA TAIL ON BRANCH 0
* The consumer copies IN0 with the receiver's own structure: four stacks of
* two W 2 um L 16 um fingers under two W 8 um L 1 um fingers, all gates on IN0.
* Its drain sits below an OTA-like pfet load.
XTAILS1 tailstack1 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD1 tailmid in0 tailstack1 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS2 tailstack2 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD2 tailmid in0 tailstack2 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS3 tailstack3 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD3 tailmid in0 tailstack3 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILS4 tailstack4 in0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILD4 tailmid in0 tailstack4 0 sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XTAILUPA tailsink in0 tailmid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
XTAILUPB tailsink in0 tailmid 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
VTAIL tailnode tailsink 0
XTAILLOAD tailnode tailnode vsup vsup sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
