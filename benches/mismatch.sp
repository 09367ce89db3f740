alcbiastree branch mismatch: one sample of branches 0 and 5, and branch 0 in silicon
.param vdd=1.8

VSUP vsup 0 {vdd}
RSUP vsup vdd 2
.csparam supply_v = {vdd}
.include benches/common/core_fixture.spice

.include benches/common/core_nodeset.spice

* Simulation temperature as a voltage, on its own node
BTEMP tempnode 0 V=temper
RTEMP tempnode 0 1G

* OPERATING POINT
* The branches still creep by a few % after 200 us from power-up at ss_cold and take milliseconds
* to settle, so the figures come from the operating point.
.include benches/measure/robust_op.spice
.include benches/measure/operating_point.spice

.control

* FIGURES
let first = i(VB0)
let last = i(VB5)
let pair_pct = 200*(first - last)/(first + last)
print pair_pct
let branch_na = first*1e9
print branch_na
let rr_ratio_pct = 100*(5*i(VRR)/first - 1)
print rr_ratio_pct
let across_rx = v(xcore.xref.nr) - v(xcore.xref.nc0)
let across_rc = v(xcore.xref.nc0)
let celsius = v(tempnode)
.endc

.include benches/measure/silicon.spice

* SILICON
.control
let silicon_na = branch_na*silicon_scale
print celsius tc1_xhigh silicon_na
.endc
.end
