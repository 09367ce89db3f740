silicon: no sheet resistance from the kit, which must void the run
V1 a 0 1
R1 a 0 1k
.control
op
let across_rx = 10m
let across_rc = 26.8m
let celsius = 27
.endc
.include benches/measure/silicon.spice
.control
print silicon_scale silicon_pair
.endc
.end
