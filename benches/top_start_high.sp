alcbiastree power-up with the start pin already high: no run, no pass bit
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout; start is high from the first edge of the supply.
VSTART startsource 0 PWL(0 0 10u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

.control
tran 0.2u 1.2m uic

* PASS BITS
meas tran supply find v(vdd) at=1.19m
let half = supply/2
meas tran p0 find v(pass0) at=1.19m
meas tran p1 find v(pass1) at=1.19m
meas tran p2 find v(pass2) at=1.19m
meas tran p3 find v(pass3) at=1.19m
meas tran p4 find v(pass4) at=1.19m
meas tran p5 find v(pass5) at=1.19m
let passed = (p0 gt half) + (p1 gt half) + (p2 gt half) + (p3 gt half) + (p4 gt half) + (p5 gt half)
print passed
.endc
.end
