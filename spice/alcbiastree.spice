.include alc_core.spice
.include alc_line.spice
.include alc_receiver.spice
.include alc_mux.spice
.include alc_window.spice

.subckt alcbiastree VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RREN_B WEN HEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 TPEN CMPEN
+ RDY ABOVE_LO ABOVE_HI FAR0 FAR1 FAR2 FAR3 FAR4 FAR5 IN0 IN1 IN2 IN3 IN4 IN5 TP

* CORE
XCORE VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RDY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 RR alc_core

* LINES TO THE CONSUMERS
* FARk is the line's far end. The consumer joins it to INk, so a testbench
* can read each delivered branch between the two.
XOUTLINE0 OUT0 FAR0 VSS alc_line
XOUTLINE1 OUT1 FAR1 VSS alc_line
XOUTLINE2 OUT2 FAR2 VSS alc_line
XOUTLINE3 OUT3 FAR3 VSS alc_line
XOUTLINE4 OUT4 FAR4 VSS alc_line
XOUTLINE5 OUT5 FAR5 VSS alc_line

* RECEIVERS AT THE CONSUMERS
XRX0 IN0 RETFAR0 VSS alc_receiver
XRX1 IN1 RETFAR1 VSS alc_receiver
XRX2 IN2 RETFAR2 VSS alc_receiver
XRX3 IN3 RETFAR3 VSS alc_receiver
XRX4 IN4 RETFAR4 VSS alc_receiver
XRX5 IN5 RETFAR5 VSS alc_receiver

* LINES BACK TO THE MUX
XRETLINE0 RETFAR0 RET0 VSS alc_line
XRETLINE1 RETFAR1 RET1 VSS alc_line
XRETLINE2 RETFAR2 RET2 VSS alc_line
XRETLINE3 RETFAR3 RET3 VSS alc_line
XRETLINE4 RETFAR4 RET4 VSS alc_line
XRETLINE5 RETFAR5 RET5 VSS alc_line

* OBSERVATION
XMUX VDD VSS RET0 RET1 RET2 RET3 RET4 RET5 RR SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 TPEN CMPEN HEN TP CMP alc_mux
XWIN VDD VSS WEN RREN_B CMP RR ABOVE_LO ABOVE_HI alc_window

.ends alcbiastree
