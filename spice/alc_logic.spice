.subckt alc_logic VDD VSS CLK START MSEL0 MSEL1 MSEL2 RDY PD ABOVE_LO ABOVE_HI
+ PASS0 PASS1 PASS2 PASS3 PASS4 PASS5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ TPEN CMPEN RREN_B WEN HEN

* INPUT BUFFERS
* The buffers square up slow analog edges (RDY ramps over tens of us)
* before the bridges sample them.
XBCLK   CLK      VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__buf_2
XBRDY   RDY      VSS VSS VDD VDD rdy_b   sky130_fd_sc_hd__buf_2
XBPD    PD       VSS VSS VDD VDD pd_b    sky130_fd_sc_hd__buf_2
XBSTART START    VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_2
XBMSEL2 MSEL2    VSS VSS VDD VDD msel2_b sky130_fd_sc_hd__buf_2
XBMSEL1 MSEL1    VSS VSS VDD VDD msel1_b sky130_fd_sc_hd__buf_2
XBMSEL0 MSEL0    VSS VSS VDD VDD msel0_b sky130_fd_sc_hd__buf_2
XBLO    ABOVE_LO VSS VSS VDD VDD lo_b    sky130_fd_sc_hd__buf_2
XBHI    ABOVE_HI VSS VSS VDD VDD hi_b    sky130_fd_sc_hd__buf_2

AIN [clk_b rdy_b pd_b start_b msel2_b msel1_b msel0_b lo_b hi_b]
+ [clk_d rdy_d pd_d start_d msel2_d msel1_d msel0_d lo_d hi_d] alc_adc
.model alc_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* SEQUENCER
* d_cosim takes the module's ports in declaration order, inputs first, and
* a vector port bit by bit from its MSB, so msel is listed 2, 1, 0 and the
* outputs pass 5 down to 0, then sel 6 down to 0, then tp_en, cmp_en,
* rr_en, win_en and hold_en.
ASEQ [clk_d rdy_d pd_d start_d msel2_d msel1_d msel0_d lo_d hi_d]
+ [pass5_d pass4_d pass3_d pass2_d pass1_d pass0_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ tpen_d cmpen_d rren_d wen_d hen_d] alc_seq
.model alc_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/alc_selftest.vvp"]

* OUTPUT BRIDGES
AOUT [pass0_d pass1_d pass2_d pass3_d pass4_d pass5_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d
+ tpen_d cmpen_d rren_d wen_d hen_d]
+ [pass0_a pass1_a pass2_a pass3_a pass4_a pass5_a
+ sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a
+ tpen_a cmpen_a rren_a wen_a hen_a] alc_dac
.model alc_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=5n t_fall=5n

* OUTPUT BUFFERS
XOPASS0 pass0_a VSS VSS VDD VDD PASS0 sky130_fd_sc_hd__buf_2
XOPASS1 pass1_a VSS VSS VDD VDD PASS1 sky130_fd_sc_hd__buf_2
XOPASS2 pass2_a VSS VSS VDD VDD PASS2 sky130_fd_sc_hd__buf_2
XOPASS3 pass3_a VSS VSS VDD VDD PASS3 sky130_fd_sc_hd__buf_2
XOPASS4 pass4_a VSS VSS VDD VDD PASS4 sky130_fd_sc_hd__buf_2
XOPASS5 pass5_a VSS VSS VDD VDD PASS5 sky130_fd_sc_hd__buf_2
XOSEL0  sel0_a  VSS VSS VDD VDD SEL0  sky130_fd_sc_hd__buf_2
XOSEL1  sel1_a  VSS VSS VDD VDD SEL1  sky130_fd_sc_hd__buf_2
XOSEL2  sel2_a  VSS VSS VDD VDD SEL2  sky130_fd_sc_hd__buf_2
XOSEL3  sel3_a  VSS VSS VDD VDD SEL3  sky130_fd_sc_hd__buf_2
XOSEL4  sel4_a  VSS VSS VDD VDD SEL4  sky130_fd_sc_hd__buf_2
XOSEL5  sel5_a  VSS VSS VDD VDD SEL5  sky130_fd_sc_hd__buf_2
XOSEL6  sel6_a  VSS VSS VDD VDD SEL6  sky130_fd_sc_hd__buf_2
XOTPEN  tpen_a  VSS VSS VDD VDD TPEN  sky130_fd_sc_hd__buf_2
XOCMPEN cmpen_a VSS VSS VDD VDD CMPEN sky130_fd_sc_hd__buf_2
XORRENB rren_a  VSS VSS VDD VDD RREN_B sky130_fd_sc_hd__inv_2
XOWEN   wen_a   VSS VSS VDD VDD WEN   sky130_fd_sc_hd__buf_2
XOHEN   hen_a   VSS VSS VDD VDD HEN   sky130_fd_sc_hd__buf_2

.ends alc_logic
