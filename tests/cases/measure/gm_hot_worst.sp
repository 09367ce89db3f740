gm change: 2% low at 0 C, 6% high at 70 C, Rc/Rx 2.55, 2.68 and 2.75
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000
V1 a 0 1
R1 a 0 1k
.control
op
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 70
let gm = vector(3)
let gm[0] = 0.98
let gm[1] = 1
let gm[2] = 1.06
let across_rx = vector(3)
let across_rx[0] = 0.02
let across_rx[1] = 0.02
let across_rx[2] = 0.02
let across_rc = vector(3)
let across_rc[0] = 0.051
let across_rc[1] = 0.0536
let across_rc[2] = 0.055
let celsius = temps
.endc
.include benches/measure/silicon.spice
.include benches/measure/gm_change.spice
.end
