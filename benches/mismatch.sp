alcbiastree branch mismatch: one sample of branches 0 and 5
.param vdd=1.8

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

.control
tran 0.5u 200u uic
meas tran first avg i(VB0) from=180u to=200u
meas tran last avg i(VB5) from=180u to=200u
let pair_pct = 200*(first - last)/(first + last)
print pair_pct
let branch_na = first*1e9
print branch_na
.endc
.end
