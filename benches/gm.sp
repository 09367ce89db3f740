alcbiastree local diode gm at 0, 27 and 70 C, typical process
.param vdd=1.8

VSUP vsup 0 {vdd}
RSUP vsup vdd 2
.include benches/common/core_fixture.spice

* Small-signal probe on consumer 0, no DC current
IPROBE 0 in0 DC 0 AC 1

.include benches/common/core_nodeset.spice

.control
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 70
let gm = vector(3)
let branch = vector(3)
let across_rx = vector(3)
let across_rc = vector(3)
let index = 0
while index < 3
  let celsius = temps[index]
  option temp=$&celsius
  op
  * Gmin stepping can land on a false point of the poly resistors; source stepping alone then finds
  * the running one.
  if op.v(xcore.xref.nc0) < -0.1 | op.v(xcore.xref.nr) > v(vdd) | op.i(VB0) < 25n
    echo operating point refused, again without gmin stepping
    option gminsteps=0
    op
  end
  let branch[index] = op.i(VB0)
  let across_rx[index] = op.v(xcore.xref.nr) - op.v(xcore.xref.nc0)
  let across_rc[index] = op.v(xcore.xref.nc0)
  ac dec 1 10 10
  let gm[index] = 1/mean(abs(v(in0)))
  let index = index + 1
end
print branch
print gm
let celsius = temps
.endc
.include benches/measure/silicon.spice
.include benches/measure/gm_change.spice
.end
