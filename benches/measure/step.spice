* Largest deviation of the six branches (VB0 to VB5) from their settled values after a supply
* step, in percent of each settled value, the worst of the six as step_pct. The deck sets
* step_from (the step's first edge) and settled_from and settled_to, the end of the hold after
* it, whose average is the settled value. The helper runs once for each step.
.control

* WINDOWS
* A window outside the run makes ngspice's measures return zero without a word.
unlet step_pct settled0 settled1 settled2 settled3 settled4 settled5
unlet peak0 peak1 peak2 peak3 peak4 peak5
let run_end = time[length(time) - 1]
let step_start = $step_from
let settled_start = $settled_from
let settled_end = $settled_to
if step_start < 0 | settled_start <= step_start | settled_end <= settled_start | settled_end > run_end + 1n
  echo Error: the step windows do not lie in order inside the run
  quit 1
end

* SETTLED VALUES
meas tran settled0 avg i(VB0) from=$settled_from to=$settled_to
meas tran settled1 avg i(VB1) from=$settled_from to=$settled_to
meas tran settled2 avg i(VB2) from=$settled_from to=$settled_to
meas tran settled3 avg i(VB3) from=$settled_from to=$settled_to
meas tran settled4 avg i(VB4) from=$settled_from to=$settled_to
meas tran settled5 avg i(VB5) from=$settled_from to=$settled_to
let settled = vector(6)
let settled[0] = settled0
let settled[1] = settled1
let settled[2] = settled2
let settled[3] = settled3
let settled[4] = settled4
let settled[5] = settled5
if vecmin(settled) < 1n
  echo Error: a branch carries no current after the step
  quit 1
end

* DEVIATIONS
let deviation0 = abs(i(VB0)/settled0 - 1)
let deviation1 = abs(i(VB1)/settled1 - 1)
let deviation2 = abs(i(VB2)/settled2 - 1)
let deviation3 = abs(i(VB3)/settled3 - 1)
let deviation4 = abs(i(VB4)/settled4 - 1)
let deviation5 = abs(i(VB5)/settled5 - 1)
meas tran peak0 max deviation0 from=$step_from to=$settled_to
meas tran peak1 max deviation1 from=$step_from to=$settled_to
meas tran peak2 max deviation2 from=$step_from to=$settled_to
meas tran peak3 max deviation3 from=$step_from to=$settled_to
meas tran peak4 max deviation4 from=$step_from to=$settled_to
meas tran peak5 max deviation5 from=$step_from to=$settled_to
let peaks = vector(6) - 1
let peaks[0] = peak0
let peaks[1] = peak1
let peaks[2] = peak2
let peaks[3] = peak3
let peaks[4] = peak4
let peaks[5] = peak5
if vecmin(peaks) < 0
  echo Error: a deviation was not measured
  quit 1
end
let step_pct = 100*vecmax(peaks)
.endc
