silicon: the deck sets no voltage across Rc, which must void the run
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000
V1 a 0 1
R1 a 0 1k
.control
op
let across_rx = 10m
let celsius = 27
.endc
.include benches/measure/silicon.spice
.control
print silicon_scale silicon_pair
.endc
.end
