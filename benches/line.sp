alcbiastree line regulation: branches at 1.62 V and at 1.98 V after a transient start

* The supply starts at the bottom of its range and moves slowly to the top,
* at each corner's process and temperature.
VSUP vsup 0 PWL(0 0 10u 1.62 300u 1.62 400u 1.98 700u 1.98)
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

.control
tran 0.5u 700u uic
meas tran low0 avg i(VB0) from=250u to=300u
meas tran low1 avg i(VB1) from=250u to=300u
meas tran low2 avg i(VB2) from=250u to=300u
meas tran low3 avg i(VB3) from=250u to=300u
meas tran low4 avg i(VB4) from=250u to=300u
meas tran low5 avg i(VB5) from=250u to=300u
meas tran high0 avg i(VB0) from=650u to=700u
meas tran high1 avg i(VB1) from=650u to=700u
meas tran high2 avg i(VB2) from=650u to=700u
meas tran high3 avg i(VB3) from=650u to=700u
meas tran high4 avg i(VB4) from=650u to=700u
meas tran high5 avg i(VB5) from=650u to=700u
let change_pct = 100*abs(high0/low0 - 1)
print change_pct
let change_pct = 100*abs(high1/low1 - 1)
print change_pct
let change_pct = 100*abs(high2/low2 - 1)
print change_pct
let change_pct = 100*abs(high3/low3 - 1)
print change_pct
let change_pct = 100*abs(high4/low4 - 1)
print change_pct
let change_pct = 100*abs(high5/low5 - 1)
print change_pct
.endc
.end
