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

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1
.option klu

* Only the pass bits are read, so the step limit is 1 us. A run started wrongly at RDY (under 200 us
* at ss_cold) would have set them by 820 us.

.control
tran 1u 0.91m uic
set pass_time = 0.9m
.endc
.include benches/measure/pass_bits.spice
.end
