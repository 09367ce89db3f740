alcbiastree self-test yield: power-up, then a self-test at the start pin's rising edge
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout; start rises at 220 us, once the branches have settled at tt.
VSTART startsource 0 PWL(0 0 220u 0 220.005u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1
.option klu

* Only the pass bits are read, at the end, so the step limit is 1 us.
.control
save v(vdd) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5) i(VB0)
tran 1u 0.9m uic
set pass_time = 0.89m

* Branch 0 before the run, so that each sample's own draw shows
meas tran before0 avg i(VB0) from=180u to=220u
let branch_na = before0*1e9
print branch_na
.endc
.include benches/measure/pass_bits.spice
.end
