alc_window thresholds, enable-off current and settling

.param vdd=1.8
.param vgmid=0 vghigh=0 vglow=0

* SUPPLIES
vsupply vdd 0 {vdd}
vblock vdd vdd_block 0
vhalf half 0 {vdd/2}

* BLOCK
xdut vdd_block 0 en cmp rr above_lo above_hi alc_window

* LOADS
xbuflo above_lo 0 0 vdd vdd qlo sky130_fd_sc_hd__buf_2
xbufhi above_hi 0 0 vdd vdd qhi sky130_fd_sc_hd__buf_2

* ENABLE
venable ensource 0 dc {vdd} pwl(0 0 20u 0 20.005u {vdd} 230u {vdd} 230.005u 0)
renable ensource en 1k

* OBSERVED CURRENT
vgate gsource 0 dc 0 pwl(0 0 60u 0 60.01u {vgmid} 100u {vgmid} 100.01u {vghigh} 140u {vghigh} 140.01u {vgmid}
+ 180u {vgmid} 180.01u {vglow} 220u {vglow} 220.01u 0)
rgate gsource gobs 100k
vobs cmp dobs 0
xobsup dobs gobs mobs 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xobslow mobs gobs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE REPLICA
xrrres pb 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1150
xrrdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrr1 rrsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr2 rrsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr3 rrsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr4 rrsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr5 rrsource pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrr rrsource rr 0

.control
set num_threads=1
save v(above_lo) v(above_hi) v(half) v(gsource) i(vobs) i(vrr) i(vblock) v(cmp) v(rr) v(xdut.lo) v(xdut.hi)

* THRESHOLDS
dc vgate 0.3 0.75 0.05m
let ratio = i(vobs)/i(vrr)
meas dc lo_ratio find ratio when v(above_lo)=v(half) rise=1
meas dc hi_ratio find ratio when v(above_hi)=v(half) rise=1
meas dc gate_mid find v(gsource) when ratio=1.0 rise=1
meas dc gate_high find v(gsource) when ratio=1.3 rise=1
meas dc gate_low find v(gsource) when ratio=0.7 rise=1
meas dc rr_na find i(vrr) when ratio=1.0 rise=1
let rr_na = rr_na*1e9
print rr_na

* STEPS AND ENABLE
alterparam vgmid = $&gate_mid
alterparam vghigh = $&gate_high
alterparam vglow = $&gate_low
reset
tran 20n 400u
meas tran appear when v(above_lo)=v(half) rise=1 from=60u
meas tran high_rise when v(above_hi)=v(half) rise=1 from=100u
meas tran high_fall when v(above_hi)=v(half) fall=1 from=140u
meas tran low_fall when v(above_lo)=v(half) fall=1 from=180u
meas tran off_current avg i(vblock) from=320u to=400u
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
.endc

.end
