silicon: Rx 10 mV under Rc 26.8 mV at 70 C, sheet 1700 ohm
.param sw_sky130_fd_pr__res_xhigh_po_rs = 1700
V1 a 0 1
R1 a 0 1k
.control
op
let across_rx = 10m
let across_rc = 26.8m
let celsius = 70
.endc
.include benches/measure/silicon.spice
.control
print silicon_scale silicon_pair
.endc
.end
