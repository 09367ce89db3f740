alcbiastree test-pin copy: each msel code in turn, tester holding TP at vtp
.param vdd=1.8 vtp=0.9

* TESTER PINS
* start stays low; msel steps 0 to 6 every 100 us from 300 us, idle (7) around.
VSTART startsource 0 0
RSTART startsource start 1k
VMSEL0 mselsource0 0 PWL(0 {vdd} 300u {vdd} 300.005u 0 400u 0 400.005u {vdd} 500u {vdd} 500.005u 0 600u 0 600.005u {vdd} 700u {vdd} 700.005u 0 800u 0 800.005u {vdd} 900u {vdd} 900.005u 0 1000u 0 1000.005u {vdd})
RMSEL0 mselsource0 msel0 1k
VMSEL1 mselsource1 0 PWL(0 {vdd} 300u {vdd} 300.005u 0 500u 0 500.005u {vdd} 700u {vdd} 700.005u 0 900u 0 900.005u {vdd})
RMSEL1 mselsource1 msel1 1k
VMSEL2 mselsource2 0 PWL(0 {vdd} 300u {vdd} 300.005u 0 700u 0 700.005u {vdd})
RMSEL2 mselsource2 msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1

* KLU factors this matrix of about 3500 equations faster than the default solver, with the same
* figures. Code 0 is served about 54 us after its msel edge, so its window opens while TP still
* settles, and the 0.2 us step limit is kept for it.
.option klu

.control
save i(VTP) i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5)
tran 0.2u 1m uic
meas tran pin0 avg i(VTP) from=360u to=400u
meas tran branch0 avg i(VB0) from=360u to=400u
meas tran pin1 avg i(VTP) from=460u to=500u
meas tran branch1 avg i(VB1) from=460u to=500u
meas tran pin2 avg i(VTP) from=560u to=600u
meas tran branch2 avg i(VB2) from=560u to=600u
meas tran pin3 avg i(VTP) from=660u to=700u
meas tran branch3 avg i(VB3) from=660u to=700u
meas tran pin4 avg i(VTP) from=760u to=800u
meas tran branch4 avg i(VB4) from=760u to=800u
meas tran pin5 avg i(VTP) from=860u to=900u
meas tran branch5 avg i(VB5) from=860u to=900u
let error_pct = 100*abs(abs(pin0)/branch0 - 1)
print error_pct
let error_pct = 100*abs(abs(pin1)/branch1 - 1)
print error_pct
let error_pct = 100*abs(abs(pin2)/branch2 - 1)
print error_pct
let error_pct = 100*abs(abs(pin3)/branch3 - 1)
print error_pct
let error_pct = 100*abs(abs(pin4)/branch4 - 1)
print error_pct
let error_pct = 100*abs(abs(pin5)/branch5 - 1)
print error_pct
meas tran pin6 avg i(VTP) from=960u to=1000u
let rr_na = 1e9*abs(pin6)
print rr_na
.endc
.end
