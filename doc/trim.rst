Production trim
===============

TRIM[4:0] sets the reference's output current in 31 equal steps of about
1.5% of the branch. The code is static, from the chip's fuses, and code 16
(TRIM4 high, the rest low) is the untrimmed part, which meets every row of
the specification as before.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - TRIM[4:0]
     - static trim code; code 16 is untrimmed, each code step adds about
       1.5% of the branch, code 0 gives about 0.77 and code 31 about 1.22
       of the untrimmed branch

How it works
------------

Every branch copies the fan-out diode PB, so the trim sets PB's current.
The reference's loop keeps a diode of its own, PL. The eight upper devices
of the K = 8 pair's wide side split its current in halves: four feed PL,
which the mirror leg copies twice into the pair's narrow side, so the loop
is the K = 8 loop it was. The other four feed PB with the fixed part of the
branch.

The trim current is a copy of the wide side. Three more devices of XN2's
length sit on its gate and its degeneration node and carry a quarter of
the wide side's current to the node NY. On NY stand 31 equal upper devices
that split that copy; bit k owns 2^k of them. While a pin is high, its
units drain into PB through an nfet; while it is low, a pfet on the same pin
returns them to PX, a node an nfet threshold below VDD. So PB carries the
fixed half of the wide side plus code times one unit, and the branch is
linear in the code.

Choices and their reasons
-------------------------

- We do not bypass segments of the degeneration. With bits that add or
  remove resistance, the same resistance step gives a current step that
  goes with the square of the current, so across 0.77 to 1.22 of the
  untrimmed current the smallest step would change by (1.22/0.77)^2 = 2.5
  times, which no choice of weights removes, and the step rows allow 1.86.
- Every bit is built of equal units. Widths scaled per bit fall into other
  model bins of nfet_01v8 and lost the binary ratio by up to 40% in the
  first trial; ngspice also bins a multi-finger device by its total width.
- The units copy the wide side, not a diode of another length. A first
  trial steered units of L 7.75 um against upper devices of L 2 um, and
  their share moved by 18% over 0 to 70 C. The copy's lower devices share
  XN2's length and bin, so the step follows the branch over process and
  temperature, and the copy sits on the degeneration node, so R holds it
  while the start-up drives SU, as it holds XN2.
- The returned units go to PX, not to VDD or the cascode bias. Returned to
  VDD, a unit's drain sat 1.1 V above its PB level, and the steps grew by
  27% across the codes from the nfet's drain-induced barrier lowering. The
  cascode bias PC sits too low for a pfet to pass them. At PX the steps
  grow by about 10% from code 0 to code 31.
- The unit is W 8 um, L 6 um (48 um2). The worst step is the one from
  code 15 to 16, where 16 units replace 15, and its spread is about
  sqrt(31) times a unit's; at 1.4% a unit it stays about 3 sigma inside the
  0.7 to 1.3 window.
- The reference draws less than before (about 142 nA of idle supply at tt
  against 166 nA), because the wide side's copy replaces a part of the
  cascode bias current.

The core grows by a column of 9 rows of 4 units with the switch band under
it, from 18934 um2 to 22204 um2 (signoff's area_um2 of alc_core), over the
20000 um2 that the plan budgeted for the temperature-flat core. The units'
gate area is set by the step rows.

Trim search
-----------

The trim bench (``benches/trim/search.py``) does what a tester does at
27 C: it reads branch 0 into its local diode at every code and keeps the
code nearest 250 nA. One ngspice run a part starts from the operating point
at code 0 and steps the code once every 100 us through standard inverters,
so each code starts from the last one's state. PB settles with a time
constant of about 20 us, and each code is read as the average of the last
5 us of its slot. The nominal step is 1.5% of the same part's branch 0 at
code 16.

It prints the trimmed error and the smallest and largest step against the
nominal step. The project rows hold them at tt, ss_cold and ff_hot at 27 C
over 30 fixed seeds: trimmed error at most 1%, every step between 0.7 and
1.3 of the nominal step, so the code is monotonic and a half step stays
under 1% of the branch.

Where it falls short
--------------------

The slow corner gives less current at 27 C than the plan assumed: 196.3 nA
at code 16 (191.5 to 200.8 nA over the 30 seeds, extracted core), against
the plan's 214 nA. Code 31 reaches 235 to 246 nA there, so the trimmed
error at ss_cold is 1.5 to 6.0% and the row trim_error misses. The fast
corner gives 312.1 nA at 27 C and trims to within 0.83%. These figures come
from the trim bench on the extracted core with the start-up's loop tie
(``signoff sim signoff/alcbiastree.toml trim --corner ss_cold --samples 30``
for ss_cold, and the trim bench of ``signoff run signoff/alcbiastree.toml``
for tt and ff_hot, both on the working tree of the commit that added the
tie).

A larger step does not help. With every step a fixed share of the part's
own current, reaching 250 nA from the slowest seed at code 31 needs steps of
about 1.9%, and a half step at the fast corner then passes 1% of 250 nA.
The step rows cap the growth of the steps across the codes at 1.3. A sixth
bit would: 63 steps of 1.5% around code 32 span -48% to +46%.
