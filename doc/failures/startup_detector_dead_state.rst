Start-up detector: a state of 0.15 nA with RDY high
===================================================

`signoff run signoff/alcbiastree.toml` on the working tree that added the
start-up's loop tie (the note on the release overshoot) gave no trim figure
for two parts of 30 at ss_cold, samples 1 and 3. In both, gmin stepping
found the false point of the poly resistors (an internal node at 41.7 and
48.6 V), and the retry without gmin stepping found an operating point with
SU at 0.074 and 0.075 V, PB 0.66 V and PL 0.69 V below VDD, DET at 0.73 and
0.75 V and DETB under 3 mV, so RDY high. The transient from it held branch
0 under 0.5 nA through all 32 codes, 3.1 ms, and the trim search stopped at
code 0, which read 0.15 nA.

Cause
-----

The run detector's pull-down XN1 is an off nfet that only leaks, a choice
made so that the injector cannot latch on (the note on the latched
injector). DET therefore rises with any PB copy current that beats femtoamps
of leakage, and in the state found picoamps in XP1 hold it at 0.73 V, past
the inverter's threshold. Since the loop tie, the nfet XN10 stops the
injector as DETB falls, at the inverter's threshold, where before the
injector's pfet ran on until DET was a pfet threshold below VDD. So in that
state nothing feeds the loop, whose own growth from picoamps into the 10 pF
of PB is far slower than the bench's 3.1 ms.

The path from power-up and from power-down never passes through this state:
DET starts at VSS and the injector drives the loop far above its running
level before DET rises (startup and powerdown benches at every corner, and
the crossings). A supply dip that collapses the reference while leaving DET
above the inverter's threshold would, by the same reasoning, leave the
reference in it with RDY high; no bench simulates such a dip.

What was done
-------------

The bench's operating point. PL, split from PB by the trim, is the one
node of the loop without a guess in benches/common/core_nodeset.spice. With
PL added to that shared guess, `signoff sim signoff/alcbiastree.toml trim
--corner ss_cold --samples 30` gave a value for every part, samples 1 and 3
found the running point at the first try, but the mismatch bench then found
a false point at ss_cold, sample 22. So the shared guess stays as it was,
and the trim search alone now refuses an operating point with SU under
0.2 V (the reference not running) as it refused one outside the rails, and
tries a third way after the two it had: gmin stepping with a guess on PL at
PB's level.

Not done: a detector whose pull-down sets a current threshold, so that DET
can pass the inverter's threshold only at a real fraction of the running
current. A pull-down mirrored from SU latched the injector on, so it needs a
current that does not come from the reference; it stays open as a design
finding.
