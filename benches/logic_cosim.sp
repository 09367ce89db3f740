alc_logic in d_cosim: start held through reset, one clean run, one run with slot 3 high
.include spice/alc_logic.spice

.param vdd=1.8
.param tclk=10u
.csparam vdd={vdd}
.csparam tclk={tclk}

* SUPPLY
VDD vdd 0 pwl 0 0 10u {vdd}
VSS vss 0 0

* CLOCK
* Rising edges at 5 us plus whole periods, so the pins below change between edges.
VCLK clk_s 0 pulse 0 {vdd} 5u 5n 5n {tclk/2-5n} {tclk}
RCLK clk_s clk 1k

* READY
* Rises slowly after the supply, as it does from alc_startup.
VRDY rdy_s 0 pwl 0 0 20u 0 60u {vdd}
RRDY rdy_s rdy 1k

* START
* High through the supply ramp and reset, low at 200 us, then two runs
* from 400 us and 1080 us.
VSTART start_s 0 pwl 0 0 10u {vdd} 200u {vdd} 200.005u 0 400u 0 400.005u {vdd}
+ 1020u {vdd} 1020.005u 0 1080u 0 1080.005u {vdd}
RSTART start_s start 1k

* MSEL
* Code 2 until 300 us, then 6.
VMSEL0 msel0_s 0 0
VMSEL1 msel1_s 0 pwl 0 0 10u {vdd}
VMSEL2 msel2_s 0 pwl 0 0 300u 0 300.005u {vdd}
RMSEL0 msel0_s msel0 1k
RMSEL1 msel1_s msel1 1k
RMSEL2 msel2_s msel2 1k

* COMPARATOR
* Every branch inside the window, except slot 3 of the second run, which
* reads above_hi high from 1440 us to 1510 us.
VLO lo_s 0 pwl 0 0 10u {vdd}
VHI hi_s 0 pwl 0 0 1440u 0 1440.005u {vdd} 1510u {vdd} 1510.005u 0
RLO lo_s above_lo 1k
RHI hi_s above_hi 1k

* POWER-DOWN, HELD LOW
XPDTIE vss vss vdd vdd pd_high pd sky130_fd_sc_hd__conb_1

* DUT
XDUT vdd vss clk start msel0 msel1 msel2 rdy pd above_lo above_hi
+ pass0 pass1 pass2 pass3 pass4 pass5 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ tpen cmpen rren_b wen hen alc_logic

* LOADS
CP0 pass0 0 50f
CP1 pass1 0 50f
CP2 pass2 0 50f
CP3 pass3 0 50f
CP4 pass4 0 50f
CP5 pass5 0 50f
CS0 sel0 0 50f
CS1 sel1 0 50f
CS2 sel2 0 50f
CS3 sel3 0 50f
CS4 sel4 0 50f
CS5 sel5 0 50f
CS6 sel6 0 50f
CTP tpen 0 50f
CCMP cmpen 0 50f
CRRB rren_b 0 50f
CWEN wen 0 50f
CHEN hen 0 50f

.control
save v(start) v(tpen) v(cmpen) v(hen) v(wen) v(pass0) v(pass1) v(pass2) v(pass3) v(pass4) v(pass5)
save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(rren_b)
tran 100n 1.72m

let half = vdd/2

* START HELD THROUGH RESET
* Nothing may run or pass before the first real edge at 400 us.
meas tran cmp_early max v(cmpen) from=0 to=390u
let pass_sum = v(pass0)+v(pass1)+v(pass2)+v(pass3)+v(pass4)+v(pass5)
meas tran pass_early max pass_sum from=0 to=390u
let early_run = cmp_early gt half
let early_pass = floor(pass_early/vdd + 0.5)
echo "early_run = $&early_run"
echo "early_pass = $&early_pass"

* CLEAN RUN
let passed = 0
let i = 0
repeat 6
  meas tran level find v(pass$&i) at=1010u
  let passed = passed + (level gt half)
  let i = i + 1
end
echo "passed = $&passed"

meas tran t_start when v(start)=$&half rise=1 from=390u
meas tran t_pass when v(pass5)=$&half rise=1 from=390u
let cycles = (t_pass - t_start)/tclk
echo "cycles = $&cycles"

* The pass bits must clear once start falls at 1020 us.
meas tran pass_left max pass_sum from=1060u to=1075u
let cleared = pass_left lt half
echo "cleared = $&cleared"

* RUN WITH SLOT 3 HIGH
let fault_passed = 0
let i = 0
repeat 6
  meas tran level find v(pass$&i) at=1710u
  let fault_passed = fault_passed + (level gt half)
  let i = i + 1
end
meas tran level find v(pass3) at=1710u
let fault_caught = (level lt half) and (fault_passed eq 5)
echo "fault_passed = $&fault_passed"
echo "fault_caught = $&fault_caught"

* TPEN AND CMPEN OVERLAP
let both = (v(tpen) gt half) and (v(cmpen) gt half)
meas tran overlap_s integ both from=0 to=1.72m
let overlap_ns = overlap_s*1e9
echo "overlap_ns = $&overlap_ns"
.endc

.end
