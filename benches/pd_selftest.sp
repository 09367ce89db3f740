alcbiastree power-down during a self-test run: pass bits cleared, none set again until a new run completes
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout. Start rises at 520 us and falls at 950 us, and
* rises again at 1250 us, after the fresh start-up that follows the release.
VSTART startsource 0 PWL(0 0 520u 0 520.005u {vdd} 950u {vdd} 950.005u 0 1250u 0 1250.005u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* High from 800 us, early in the run's third slot, to 900 us, 5 ns edges through
* 1 kohm into one of the chip's buffers, fed ahead of the IP's ammeter VIDD.
VPD pdsource 0 PWL(0 0 800u 0 800.005u {vdd} 900u {vdd} 900.005u 0)
RPD pdsource pd_logic 1k
XPDBUF pd_logic 0 0 vsup vsup pd sky130_fd_sc_hd__buf_2

.option klu

.control
save v(vdd) v(start) v(pd) v(rdy) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5)
tran 1u 1.9m uic

* PASS BITS BEFORE POWER-DOWN
meas tran level find v(vdd) at=790u
let half = level/2
meas tran b0 find v(pass0) at=790u
meas tran b1 find v(pass1) at=790u
meas tran b2 find v(pass2) at=790u
meas tran b3 find v(pass3) at=790u
meas tran b4 find v(pass4) at=790u
meas tran b5 find v(pass5) at=790u
let before = (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half)
print before

* STRAY PASS BITS
* From 2 us after PD rises, past the release and the fresh start-up, to the
* new run's start edge.
meas tran s0 max v(pass0) from=802u to=1250u
meas tran s1 max v(pass1) from=802u to=1250u
meas tran s2 max v(pass2) from=802u to=1250u
meas tran s3 max v(pass3) from=802u to=1250u
meas tran s4 max v(pass4) from=802u to=1250u
meas tran s5 max v(pass5) from=802u to=1250u
let stray = (s0 gt half) + (s1 gt half) + (s2 gt half) + (s3 gt half) + (s4 gt half) + (s5 gt half)
print stray

* READY AGAIN BEFORE THE NEW RUN
meas tran rdy_again when v(rdy)=half rise=1 td=900u
let rdy_again_us = (rdy_again - 900u)*1e6
print rdy_again_us

set pass_time = 1.89m
.endc
.include benches/measure/pass_bits.spice
.end
