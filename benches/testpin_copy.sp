alcbiastree test-pin copy of branch 0: msel 0 from 300 us, tester holding TP at vtp
.param vdd=1.8 vtp=0.9

* TESTER PINS
* start stays low; msel goes from idle (7) to 0 at 150 us, once the branches have settled at tt,
* where the row is read. Code 0 is served about 54 us later, so the window starts 80 us after the
* edge, where TP has settled and the figure no longer depends on the 0.5 us step.
VSTART startsource 0 0
RSTART startsource start 1k
VMSEL msel 0 PWL(0 {vdd} 150u {vdd} 150.005u 0)
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1
.option klu

.control
save i(VTP) i(VB0)
tran 0.5u 270u uic
meas tran pin0 avg i(VTP) from=230u to=270u
meas tran branch0 avg i(VB0) from=230u to=270u
let copy_pct = 100*(abs(pin0)/branch0 - 1)
print copy_pct
.endc
.end
