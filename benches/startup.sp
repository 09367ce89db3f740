alcbiastree start-up: 10 us supply ramp, branches into their local diodes
.param vdd=1.8

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

* Simulation temperature as a voltage, on its own node
BTEMP tempnode 0 V=temper
RTEMP tempnode 0 1G

.control
tran 0.5u 1.5m uic
set final_from = 1.45m
set final_to = 1.5m
.endc
.include benches/measure/settle.spice

* SILICON ESTIMATE OF BRANCH 0
.control
let rx_volts = v(xcore.xref.nr) - v(xcore.xref.nc0)
meas tran across_rx avg rx_volts from=$final_from to=$final_to
meas tran across_rc avg v(xcore.xref.nc0) from=$final_from to=$final_to
meas tran celsius avg v(tempnode) from=$final_from to=$final_to
.endc
.include benches/measure/silicon.spice
.control
let silicon_na = final0*1e9*silicon_scale
print silicon_na
.endc

* WAVEFORM FOR THE DATASHEET
.control
linearize i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5)
wrdata startup_branches.txt i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5)
.endc
.end
