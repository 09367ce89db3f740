* Recovery of the six branches (VB0 to VB5) from a brown-out: brownout_us, the time from the
* supply's return until every branch stays within 10% of its final value, and brownout_peak_pct,
* the largest branch after the return against its final value. The deck sets return_at and
* final_from and final_to, the window at the end of the run that gives each final value.
.control

* WINDOWS
let run_end = time[length(time) - 1]
let return_start = $return_at
let final_start = $final_from
let final_end = $final_to
if return_start <= 0 | final_start <= return_start | final_end <= final_start | final_end > run_end + 1n
  echo Error: the brown-out windows do not lie in order inside the run
  quit 1
end

* FINAL VALUES
meas tran final0 avg i(VB0) from=$final_from to=$final_to
meas tran final1 avg i(VB1) from=$final_from to=$final_to
meas tran final2 avg i(VB2) from=$final_from to=$final_to
meas tran final3 avg i(VB3) from=$final_from to=$final_to
meas tran final4 avg i(VB4) from=$final_from to=$final_to
meas tran final5 avg i(VB5) from=$final_from to=$final_to
let finals = vector(6)
let finals[0] = final0
let finals[1] = final1
let finals[2] = final2
let finals[3] = final3
let finals[4] = final4
let finals[5] = final5
if vecmin(finals) < 1n
  echo Error: a branch carries no current at the end of the run
  quit 1
end

* LAST EXIT FROM THE 10% BAND AND PEAK
* A branch that never leaves the band counts from the return itself.
let recoveries = vector(6) - 1
let peaks = vector(6) - 1
let branch = 0
while branch < 6
  let final = finals[branch]
  if branch = 0
    let current = i(VB0)
  end
  if branch = 1
    let current = i(VB1)
  end
  if branch = 2
    let current = i(VB2)
  end
  if branch = 3
    let current = i(VB3)
  end
  if branch = 4
    let current = i(VB4)
  end
  if branch = 5
    let current = i(VB5)
  end
  let error = abs(current/final - 1)
  unlet worst last_exit highest
  meas tran worst max error from=$return_at to=$final_to
  meas tran highest max current from=$return_at to=$final_to
  if worst < 0.1
    let recoveries[branch] = 0
  else
    meas tran last_exit when error=0.1 cross=last from=$return_at
    let recoveries[branch] = last_exit - return_start
  end
  let peaks[branch] = highest/final
  let branch = branch + 1
end
if vecmin(recoveries) < 0 | vecmax(recoveries) > final_end - return_start | vecmin(peaks) < 0
  echo Error: the recovery of a branch was not measured
  quit 1
end

* FIGURES
let brownout_us = vecmax(recoveries)*1e6
print brownout_us
let brownout_peak_pct = 100*vecmax(peaks)
print brownout_peak_pct
.endc
