alcbiastree whole circuit: power-up, idle, a self-test at the start pin's rising edge, idle after it
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout; start rises at 520 us and stays high, so the run ends in DONE.
VSTART startsource 0 PWL(0 0 520u 0 520.005u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

* POWER-DOWN PIN
* Tied low by one of the chip's cells, fed ahead of the IP's ammeter VIDD.
XPDTIE 0 0 vsup vsup pd_high pd sky130_fd_sc_hd__conb_1

* KLU factors this matrix of about 3500 equations faster than the default solver, with the same
* figures. Keep the 0.2 us step limit, since the 2 us windows of dip.spice read up to 0.15% higher
* at ff_hot with 0.5 us steps.
.option klu

.control
save i(VIDD) i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5) i(VTAIL) v(vdd)
save v(start) v(rdy) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(tpen) v(cmpen)
save v(above_lo) v(above_hi) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5) v(hen)
tran 0.2u 1.33m uic

* SUPPLY LESS THE DELIVERED BRANCHES, BEFORE AND AFTER THE RUN
* The last slot ends at about 1115 us, and the holds' supply is back to idle by about 1240 us at tt.
let delivered = i(VB0) + i(VB1) + i(VB2) + i(VB3) + i(VB4) + i(VB5)
let own = i(VIDD) - delivered
meas tran idle avg own from=420u to=500u
let idle_na = idle*1e9
print idle_na
meas tran idle_after avg own from=1270u to=1330u
let idle_after_run_na = idle_after*1e9
print idle_after_run_na

set pass_time = 1.19m
set clock_period = 10u
set before_from = 420u
set before_to = 500u
set dip_from = 520u
set dip_to = 1260u
.endc
.include benches/measure/pass_bits.spice
.include benches/measure/cycles.spice
.include benches/measure/dip.spice

.control

* OTA TAIL COPY OF BRANCH 0
meas tran tail avg i(VTAIL) from=420u to=500u
let tail_error_pct = 100*abs(tail/before0 - 1)
print tail_error_pct

* WAVEFORMS FOR THE DATASHEET
linearize v(start) v(rdy) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(tpen) v(cmpen) v(above_lo) v(above_hi) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5)
wrdata selftest_timing.txt v(start) v(rdy) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(tpen) v(cmpen) v(above_lo) v(above_hi) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5)
.endc
.end
