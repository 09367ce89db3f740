alcbiastree whole circuit: power-up, idle, self-test at the start pin's rising edge
.param vdd=1.8 vtp=0.9

* TESTER PINS
* msel = 7 (idle) throughout; start rises at 520 us.
VSTART startsource 0 PWL(0 0 520u 0 520.005u {vdd})
RSTART startsource start 1k
VMSEL msel 0 PWL(0 0 1u {vdd})
RMSEL0 msel msel0 1k
RMSEL1 msel msel1 1k
RMSEL2 msel msel2 1k

.include benches/common/top_fixture.spice

.control
save all
tran 0.2u 1.2m uic

* IDLE SUPPLY, LESS THE DELIVERED BRANCHES
let delivered = i(VB0) + i(VB1) + i(VB2) + i(VB3) + i(VB4) + i(VB5)
let own = i(VIDD) - delivered
meas tran idle avg own from=420u to=500u
let idle_na = idle*1e9
print idle_na

* PASS BITS AND SELF-TEST TIME
meas tran supply find v(vdd) at=1.19m
let half = supply/2
meas tran p0 find v(pass0) at=1.19m
meas tran p1 find v(pass1) at=1.19m
meas tran p2 find v(pass2) at=1.19m
meas tran p3 find v(pass3) at=1.19m
meas tran p4 find v(pass4) at=1.19m
meas tran p5 find v(pass5) at=1.19m
let passed = (p0 gt half) + (p1 gt half) + (p2 gt half) + (p3 gt half) + (p4 gt half) + (p5 gt half)
print passed
meas tran tstart when v(start)=half rise=1
meas tran tlast when v(pass5)=half rise=1
let cycles = (tlast - tstart)/10u
print cycles

* BRANCH DIP DURING THE SELF-TEST
* Each branch is averaged over 2 us windows, so the switches' charge
* kicks of a few ns do not count as a dip.
meas tran before0 avg i(VB0) from=420u to=500u
meas tran before1 avg i(VB1) from=420u to=500u
meas tran before2 avg i(VB2) from=420u to=500u
meas tran before3 avg i(VB3) from=420u to=500u
meas tran before4 avg i(VB4) from=420u to=500u
meas tran before5 avg i(VB5) from=420u to=500u
let dip_pct = 0
let window = 0
while window < 340
  let from = 500u + window*2u
  let to = from + 2u
  meas tran w0 avg i(VB0) from=$&from to=$&to
  meas tran w1 avg i(VB1) from=$&from to=$&to
  meas tran w2 avg i(VB2) from=$&from to=$&to
  meas tran w3 avg i(VB3) from=$&from to=$&to
  meas tran w4 avg i(VB4) from=$&from to=$&to
  meas tran w5 avg i(VB5) from=$&from to=$&to
  let dips = 100*(1 - vector(6))
  let dips[0] = 100*(1 - w0/before0)
  let dips[1] = 100*(1 - w1/before1)
  let dips[2] = 100*(1 - w2/before2)
  let dips[3] = 100*(1 - w3/before3)
  let dips[4] = 100*(1 - w4/before4)
  let dips[5] = 100*(1 - w5/before5)
  if vecmax(dips) gt dip_pct
    let dip_pct = vecmax(dips)
  end
  let window = window + 1
end
print dip_pct

* OTA TAIL COPY OF BRANCH 0
meas tran tail avg i(VTAIL) from=420u to=500u
let tail_error_pct = 100*abs(tail/before0 - 1)
print tail_error_pct
.endc
.end
