Trim search: a transient that starts off
========================================

With the always-on RR unit in the core, `signoff run
signoff/alcbiastree.toml` gave no trim figure for sample 13 at ss_cold.
Gmin stepping found the false point of the poly resistors (an extracted
net at 49.2 V), and the retry without gmin stepping found a good operating
point (SU 0.444 V, branch 0 156 nA), but the transient after it started
with branch 0 at 79 pA and stayed there through all 32 codes.

Cause
-----

The transient searches its own operating point and does not start from the
op that the deck runs first, so the op's check said nothing about the
transient. Here the transient's own search landed on the zero-current
state.

Fix
---

The search now also refuses a run whose transient starts with branch 0
under 25 nA, and tries the next way. The guess on PL alone found the false
point again for this part, so a fourth way joins that guess to source
stepping. `signoff sim signoff/alcbiastree.toml trim --corner ss_cold
--samples 13 -j 8` then gave a value for every sample, sample 13 by the
fourth way.
