alc_core alone: branch currents after a 10 us supply ramp, into their receivers
.param vdd=1.8

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

.control
tran 0.5u 600u uic

* FINAL VALUES
meas tran final0 avg i(VB0) from=550u to=600u
meas tran final1 avg i(VB1) from=550u to=600u
meas tran final2 avg i(VB2) from=550u to=600u
meas tran final3 avg i(VB3) from=550u to=600u
meas tran final4 avg i(VB4) from=550u to=600u
meas tran final5 avg i(VB5) from=550u to=600u

* FIGURES
let branch_na = final0*1e9
print branch_na
let branch_na = final1*1e9
print branch_na
let branch_na = final2*1e9
print branch_na
let branch_na = final3*1e9
print branch_na
let branch_na = final4*1e9
print branch_na
let branch_na = final5*1e9
print branch_na
.endc
.end
