* Checks of an operating point of the core with its receivers, after the deck's op. The deck sets
* supply_v, the supply it drives. A false solution of the poly resistors can put internal nodes
* hundreds of volts out, and the zero-current state carries no branch at all.
.control
let node_max_v = max(max(v(xcore.pb), v(xcore.pc)), max(v(xcore.su), v(xcore.xref.nr)))
let node_min_v = min(min(v(xcore.pb), v(xcore.pc)), min(v(xcore.su), v(xcore.xref.nc0)))
print node_max_v node_min_v
if node_max_v > v(vdd) + 0.1 | node_min_v < -0.1 | v(vdd) < supply_v - 0.1
  echo Error: false operating point
  quit 1
end
if i(VB0) < 25n | i(VB5) < 25n
  echo Error: the operating point is the zero-current state
  quit 1
end
.endc
