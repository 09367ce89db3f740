alc_receiver replica copy: branch 0 of the core into one receiver, RET held at vtp
.param vdd=1.8 vtp=0.9

VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

* RETURN LINE AND TESTER ON RET0
XRETLINE ret0 retfar 0 alc_line
RTESTER retfar retwire 5k
CTESTER retfar 0 5p
VRET tester retwire 0
VTESTER tester 0 {vtp}

.control
tran 0.5u 500u uic
meas tran branch avg i(VB0) from=400u to=500u
meas tran copy avg i(VRET) from=400u to=500u
let branch_na = 1e9*branch
print branch_na
let error_pct = 100*abs(copy/branch - 1)
print error_pct
.endc
.end
