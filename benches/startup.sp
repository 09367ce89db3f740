alcbiastree start-up: 10 us supply ramp, branches into their local diodes
.param vdd=1.8

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

.control
tran 0.5u 1.5m uic

* FINAL VALUES
meas tran final0 avg i(VB0) from=1.45m to=1.5m
meas tran final1 avg i(VB1) from=1.45m to=1.5m
meas tran final2 avg i(VB2) from=1.45m to=1.5m
meas tran final3 avg i(VB3) from=1.45m to=1.5m
meas tran final4 avg i(VB4) from=1.45m to=1.5m
meas tran final5 avg i(VB5) from=1.45m to=1.5m

* LAST EXIT FROM THE 10% BAND
let error0 = abs(i(VB0)/final0 - 1)
let error1 = abs(i(VB1)/final1 - 1)
let error2 = abs(i(VB2)/final2 - 1)
let error3 = abs(i(VB3)/final3 - 1)
let error4 = abs(i(VB4)/final4 - 1)
let error5 = abs(i(VB5)/final5 - 1)
meas tran exit0 when error0=0.1 cross=last
meas tran exit1 when error1=0.1 cross=last
meas tran exit2 when error2=0.1 cross=last
meas tran exit3 when error3=0.1 cross=last
meas tran exit4 when error4=0.1 cross=last
meas tran exit5 when error5=0.1 cross=last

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
let settle = vecmax(exit0)
if exit1 > settle
  let settle = exit1
end
if exit2 > settle
  let settle = exit2
end
if exit3 > settle
  let settle = exit3
end
if exit4 > settle
  let settle = exit4
end
if exit5 > settle
  let settle = exit5
end
let settle_us = settle*1e6
print settle_us
.endc
.end
