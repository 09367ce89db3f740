Mismatch population: seeds without an operating point
=====================================================

Run at 300 seeds a corner, the mismatch bench gave no value for some seeds.
On commit 33e0329, `signoff sim signoff/alcbiastree.toml mismatch --corner
tt,ss_cold --samples 300 -j 3` gave no value for 25 of 600 seeds (13 at tt,
12 at ss_cold). In 23 of them the bench's own check refused the operating
point as false, with the lowest of the nodes it checks (PB, PC, SU and NC0,
between Rx and Rc) at -0.68 to -1324 V. The other two ended before the
check, and their logs were not read.

Cause
-----

The body of res_xhigh_po is a behavioural resistor whose value grows with
the voltage across it, as sqrt(1 + (k V)^2). Far out it carries a nearly
constant current, so Newton's method has a second solution with internal
nodes hundreds of volts out. The bench started plain Newton from a guess on SU
and PB alone (0.6 V and 0.75 V, neither the running level of the typical
corner), and with mismatch some seeds slid into the false solution.

Fix
---

Commit 4cdd034 gave every operating point of the core one guess near the
running state (benches/common/core_nodeset.spice: SU, PB, PC and NY at the
typical corner's levels) and a second try without gmin stepping when the
first lands on a false point or on the zero-current state
(benches/measure/robust_op.spice). The check that refuses a false point is
kept. On commit 00209f9 the same command at tt, ss_cold and ff_hot gave a
value for all 900 seeds, and no seed needed the second try. The design did
not change for this.

`make population` runs the 300 seeds at each corner and writes the
population into the datasheet with its command and commit. A seed without a
value fails it.
