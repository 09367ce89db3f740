alc_window thresholds, enable-off current and settling

.param vdd=1.8
.param gate_middle=0 gate_above=0 gate_below=0

* Trapezoidal integration rings by about 400 nA on the supply ammeter while the block is off.
.option method=gear

* SUPPLIES
vsupply vdd 0 {vdd}
vblock vdd vdd_block 0
vhalf half 0 {vdd/2}

* BLOCK AND ITS LOADS
xdut vdd_block 0 en rren_b cmp rr above_lo above_hi alc_window
xbufferlo above_lo 0 0 vdd vdd logic_lo sky130_fd_sc_hd__buf_2
xbufferhi above_hi 0 0 vdd vdd logic_hi sky130_fd_sc_hd__buf_2

* ENABLE AND STEERING
* The DC values hold a run for the threshold sweep. The transient starts from the waveforms in idle,
* with EN low and RREN_B high, and both change over together at 20 us and 230 us.
venable enable_source 0 dc {vdd} pwl(0 0 20u 0 20.005u {vdd} 230u {vdd} 230.005u 0)
renable enable_source en 1k
vsteer steer_source 0 dc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 230u 0 230.005u {vdd})
rsteer steer_source rren_b 1k

* OBSERVED CURRENT
* Self-cascoded like the receiver's replica: lower 2/8, upper 8/1. The current appears 40 us after EN
* rises, as in the first slot of a self-test, then steps to 1.3, 1.0 and 0.7 of five times RR and is
* switched off before EN falls. The gate levels come from the sweep at the same corner.
vgate gate_source 0 dc 0 pwl(0 0 60u 0 60.01u {gate_middle} 100u {gate_middle} 100.01u {gate_above}
+ 140u {gate_above} 140.01u {gate_middle} 180u {gate_middle} 180.01u {gate_below} 220u {gate_below} 220.01u 0)
rgate gate_source observed_gate 100k
vobserved cmp observed_drain 0
xobservedupper observed_drain observed_gate observed_middle 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xobservedlower observed_middle observed_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE REPLICA
* One 1/8 pfet unit mirrors a 5/8 diode fed by about 2.6 Mohm, giving RR near 52 nA at tt (33 nA at
* ss_cold and 76 nA at ff_hot, a wider spread than the fan-out's unit).
xrrresistor rr_bias 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1150
xrrdiode rr_bias rr_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrrunit rr_source rr_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrr rr_source rr 0

.control
set num_threads=1
save v(above_lo) v(above_hi) v(half) v(gate_source) i(vobserved) i(vrr) i(vblock) v(cmp) v(rr)

* THRESHOLDS
* Each ratio is the observed current over five times RR, the branch that a fault-free replica returns.
* A 50 uV gate step moves the observed current by about 0.15%, so each trip is read to that. A 1 mV
* sweep finds both trips, and a 50 uV sweep over 2 mV around each one reads it. Every sweep starts on
* the grid of 50 uV steps from 0.3 V, so the fine points are those of one 50 uV sweep over the range.
dc vgate 0.3 0.75 1m
let ratio = i(vobserved)/(5*i(vrr))
meas dc middle find v(gate_source) when ratio=1.0 rise=1
meas dc above find v(gate_source) when ratio=1.3 rise=1
meas dc below find v(gate_source) when ratio=0.7 rise=1
meas dc rr_current find i(vrr) when ratio=1.0 rise=1
let rr_na = rr_current*1e9
print rr_na
meas dc low_gate find v(gate_source) when v(above_lo)=v(half) rise=1
meas dc high_gate find v(gate_source) when v(above_hi)=v(half) rise=1
wrdata window_transfer.txt ratio v(above_lo) v(above_hi)

* Vectors stay in their own plot, so carry the levels in variables.
set gate_middle = $&middle
set gate_above = $&above
set gate_below = $&below
let low_from = 0.3 + 1m*floor((low_gate - 0.3)/1m) - 0.5m
let low_to = low_from + 2m
let high_from = 0.3 + 1m*floor((high_gate - 0.3)/1m) - 0.5m
let high_to = high_from + 2m
set low_from = $&low_from
set low_to = $&low_to
set high_from = $&high_from
set high_to = $&high_to

dc vgate $low_from $low_to 50u
let ratio = i(vobserved)/(5*i(vrr))
meas dc lo_ratio find ratio when v(above_lo)=v(half) rise=1

dc vgate $high_from $high_to 50u
let ratio = i(vobserved)/(5*i(vrr))
meas dc hi_ratio find ratio when v(above_hi)=v(half) rise=1

* STEPS AND ENABLE
alterparam gate_middle = $gate_middle
alterparam gate_above = $gate_above
alterparam gate_below = $gate_below
reset
tran 20n 400u
meas tran appear when v(above_lo)=v(half) rise=1 from=60u
meas tran high_rise when v(above_hi)=v(half) rise=1 from=100u
meas tran high_fall when v(above_hi)=v(half) fall=1 from=140u
meas tran low_fall when v(above_lo)=v(half) fall=1 from=180u
meas tran off_current avg i(vblock) from=320u to=400u
meas tran rr_idle avg v(rr) from=10u to=20u
meas tran rr_run avg v(rr) from=50u to=60u
meas tran rr_after avg v(rr) from=390u to=400u
let settle_us = (appear - 60u)*1e6
print settle_us
let settle_us = (high_rise - 100u)*1e6
print settle_us
let settle_us = (high_fall - 140u)*1e6
print settle_us
let settle_us = (low_fall - 180u)*1e6
print settle_us
let en_off_na = off_current*1e9
print en_off_na

* RR's drain from the dummy diode to the reference diode and back
let rr_step_mv = (rr_run - rr_idle)*1e3
print rr_step_mv
let rr_step_mv = (rr_after - rr_run)*1e3
print rr_step_mv
.endc

.end
