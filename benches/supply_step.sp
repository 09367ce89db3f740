alcbiastree supply steps: branches through 50 mV and 1.62 to 1.98 V steps with 1 us edges, and a brown-out
.param vdd=1.8

* SUPPLY
* From the corner's level: 50 mV up and back (down and back at the top of the range), then
* 1.62 V, 1.98 V and 1.62 V again, each held 200 us, and last a dip to 0.9 V for 20 us before
* the corner's level returns.
.param vsmall = {vdd + 0.05 > 1.98 ? vdd - 0.05 : vdd + 0.05}
VSUP vsup 0 PWL(0 {vdd} 20u {vdd} 21u {vsmall} 220u {vsmall} 221u {vdd} 420u {vdd} 421u 1.62
+ 620u 1.62 621u 1.98 820u 1.98 821u 1.62 1020u 1.62 1021u 0.9 1041u 0.9 1042u {vdd})
RSUP vsup vdd 2
.include benches/common/core_fixture.spice
.include benches/common/core_nodeset.spice

* The run starts from the operating point, since the branches creep for milliseconds after a
* power-up at ss_cold.
.control
save i(VB0) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5) v(vdd) v(xcore.pb) v(xcore.su)
tran 0.25u 1.4m
if i(VB0)[0] < 25n | i(VB5)[0] < 25n | v(xcore.pb)[0] > v(vdd)[0] | v(xcore.su)[0] < 0.1 | v(xcore.su)[0] > 1
  echo Error: the operating point is not the running one
  quit 1
end
set step_from = 20u
set settled_from = 200u
set settled_to = 220u
.endc
.include benches/measure/step.spice
.control
let small_up = step_pct
set step_from = 220u
set settled_from = 400u
set settled_to = 420u
.endc
.include benches/measure/step.spice
.control
let small_down = step_pct
set step_from = 620u
set settled_from = 800u
set settled_to = 820u
.endc
.include benches/measure/step.spice
.control
let full_up = step_pct
set step_from = 820u
set settled_from = 1000u
set settled_to = 1020u
.endc
.include benches/measure/step.spice
.control
let full_down = step_pct

* FIGURES
let step_small_pct = max(small_up, small_down)
print step_small_pct
let step_full_pct = max(full_up, full_down)
print step_full_pct
.endc

* BROWN-OUT
.control
set return_at = 1041u
set final_from = 1350u
set final_to = 1400u
.endc
.include benches/measure/brownout.spice
.end
