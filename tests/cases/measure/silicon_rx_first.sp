silicon: Rx 10 mV under Rc 26.8 mV at 0 C, sheet 2300 ohm
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2300
V1 a 0 1
R1 a 0 1k
.control
op
let across_rx = 10m
let across_rc = 26.8m
let celsius = 0
.endc
.include benches/measure/silicon.spice
.control
print silicon_scale silicon_pair
.endc
.end
