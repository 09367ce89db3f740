* Power-down figures from a transient in which the core runs, sleeps with PD high and is woken again.
* It reads the core's supply ammeter VIDD, the six branch ammeters VB0 to VB5 and the pin's node pd.
* The deck sets three windows: awake_from and awake_to before power-down, asleep_from and asleep_to
* late in it, and final_from and final_to at the end of the run, which give each final value.
.control

* CURRENTS IN POWER-DOWN
meas tran asleep_supply avg i(VIDD) from=$asleep_from to=$asleep_to
meas tran asleep0 avg i(VB0) from=$asleep_from to=$asleep_to
meas tran asleep1 avg i(VB1) from=$asleep_from to=$asleep_to
meas tran asleep2 avg i(VB2) from=$asleep_from to=$asleep_to
meas tran asleep3 avg i(VB3) from=$asleep_from to=$asleep_to
meas tran asleep4 avg i(VB4) from=$asleep_from to=$asleep_to
meas tran asleep5 avg i(VB5) from=$asleep_from to=$asleep_to
let asleep = vector(6)
let asleep[0] = abs(asleep0)
let asleep[1] = abs(asleep1)
let asleep[2] = abs(asleep2)
let asleep[3] = abs(asleep3)
let asleep[4] = abs(asleep4)
let asleep[5] = abs(asleep5)

* RELEASE
* The last fall of PD through half its level in power-down
meas tran pd_high avg v(pd) from=$asleep_from to=$asleep_to
let pd_half = pd_high/2
meas tran release when v(pd)=$&pd_half fall=last
if pd_high < 0.5
  echo Error: PD is not high in the power-down window
  quit 1
end

* LEVELS BEFORE AND AFTER
meas tran awake0 avg i(VB0) from=$awake_from to=$awake_to
meas tran awake1 avg i(VB1) from=$awake_from to=$awake_to
meas tran awake2 avg i(VB2) from=$awake_from to=$awake_to
meas tran awake3 avg i(VB3) from=$awake_from to=$awake_to
meas tran awake4 avg i(VB4) from=$awake_from to=$awake_to
meas tran awake5 avg i(VB5) from=$awake_from to=$awake_to
meas tran final0 avg i(VB0) from=$final_from to=$final_to
meas tran final1 avg i(VB1) from=$final_from to=$final_to
meas tran final2 avg i(VB2) from=$final_from to=$final_to
meas tran final3 avg i(VB3) from=$final_from to=$final_to
meas tran final4 avg i(VB4) from=$final_from to=$final_to
meas tran final5 avg i(VB5) from=$final_from to=$final_to
meas tran peak0 max i(VB0) from=$&release to=$final_to
meas tran peak1 max i(VB1) from=$&release to=$final_to
meas tran peak2 max i(VB2) from=$&release to=$final_to
meas tran peak3 max i(VB3) from=$&release to=$final_to
meas tran peak4 max i(VB4) from=$&release to=$final_to
meas tran peak5 max i(VB5) from=$&release to=$final_to
if awake0 < 1n | awake1 < 1n | awake2 < 1n | awake3 < 1n | awake4 < 1n | awake5 < 1n
  echo Error: a branch was not running before power-down
  quit 1
end

* LAST EXIT FROM THE 10% BAND
* A branch that ends the run below half its level before power-down has not restarted. Its
* settling time is then at least the whole run after release, which is printed instead.
let restarted = 1
if final0 < 0.5*awake0 | final1 < 0.5*awake1 | final2 < 0.5*awake2
  let restarted = 0
end
if final3 < 0.5*awake3 | final4 < 0.5*awake4 | final5 < 0.5*awake5
  let restarted = 0
end
if restarted
  let error0 = abs(i(VB0)/final0 - 1)
  let error1 = abs(i(VB1)/final1 - 1)
  let error2 = abs(i(VB2)/final2 - 1)
  let error3 = abs(i(VB3)/final3 - 1)
  let error4 = abs(i(VB4)/final4 - 1)
  let error5 = abs(i(VB5)/final5 - 1)
  meas tran exit0 when error0=0.1 cross=last
  meas tran exit1 when error1=0.1 cross=last
  meas tran exit2 when error2=0.1 cross=last
  meas tran exit3 when error3=0.1 cross=last
  meas tran exit4 when error4=0.1 cross=last
  meas tran exit5 when error5=0.1 cross=last
  let exits = vector(6)
  let exits[0] = exit0
  let exits[1] = exit1
  let exits[2] = exit2
  let exits[3] = exit3
  let exits[4] = exit4
  let exits[5] = exit5
  let settled = vecmax(exits)
else
  echo Note: a branch has not restarted by the end of the run
  let settled = vecmax(time)
end

* FIGURES
let supply_na = asleep_supply*1e9
print supply_na
let branch_na = vecmax(asleep)*1e9
print branch_na
let release_us = 0
if settled > release
  let release_us = (settled - release)*1e6
end
print release_us
let peaks = vector(6)
let peaks[0] = peak0/final0
let peaks[1] = peak1/final1
let peaks[2] = peak2/final2
let peaks[3] = peak3/final3
let peaks[4] = peak4/final4
let peaks[5] = peak5/final5
let peak_pct = 100*vecmax(peaks)
print peak_pct
.endc
