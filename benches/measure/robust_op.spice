* Operating point of the core with its receivers. Gmin stepping can still land on a false point of
* the poly resistors, or on the zero-current state; source stepping alone then finds the running one.
.control
op
let first_max_v = max(max(v(xcore.pb), v(xcore.pc)), max(v(xcore.su), v(xcore.xref.nr)))
let first_min_v = min(min(v(xcore.pb), v(xcore.pc)), min(v(xcore.su), v(xcore.xref.nc0)))
if first_max_v > v(vdd) + 0.1 | first_min_v < -0.1 | i(VB0) < 25n
  echo operating point refused, again without gmin stepping
  option gminsteps=0
  op
end
.endc
