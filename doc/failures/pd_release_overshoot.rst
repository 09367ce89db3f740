Release from power-down: the branches overshoot once the trim splits PL from PB
================================================================================

With the trim merged, `signoff run signoff/alcbiastree.toml` on the working
tree of commit 0213d41 missed pd_release_peak at ff_hot: after PD falls,
branch 0 rose to 387.2 nA about 68 us after release against its final
343.2 nA, 112.8% (extracted core; limit 110%). The same bench at that
corner read 100% before the trim (commit 4bbc5fe, settling from below in
38.0 us), and ``make crossings`` at commit e1546ea had already read 115.6%
at ff_cold_high_rc.

Cause
-----

The trim split the wide side of the reference between the loop's own diode
PL and the fan-out diode PB, so that the trim reaches PB without entering
the loop. Before, PB was the loop's diode, and the fan-out's gates on it
(about 10 pF) set the pace of the whole start-up. PL has only the diode and
the mirror leg's gates. At release the injector holds SU near 0.62 V until
PB has come down far enough for the detector to rise, about 40 us at
ff_hot. Saved from the extracted run at ff_hot, PL meanwhile fell to
0.861 V against its running level of 0.965 V, so when the injector stopped
the mirror leg over-fed SU, which stayed 13 to 23 mV above its final level
for tens of microseconds and pulled PB 10 mV below its own.

Fix
---

Two attempts on the schematic, with `signoff sim signoff/alcbiastree.toml
powerdown --corner ff_hot,ss_cold,tt --schematic` (peak at ff_hot, worst
release time at ss_cold):

.. list-table::
   :header-rows: 1

   * - Start-up
     - Peak (%)
     - Release (us)
   * - as merged
     - 114.2
     - 107.9
   * - pfet tie PL to PB, gate DET
     - 106.2
     - 115.7
   * - nfet tie PL to PB and nfet stop in the injector, gates DETB
     - 102.1
     - 131.9

The pfet tie on DET kept PL with PB while the injector ran, but opened as
soon as DET passed a pfet threshold, while the injector, whose source is at
VDD, ran on until DET was near VDD less a threshold. PL then fell alone
again, and at the tie's opening PL and PB stood together at 0.948 V, below
PL's running level. The design keeps the second: an nfet tie (XN9) and an
nfet in series with the injector's drain (XN10), both gated by DETB, so the
tie opens and the injector stops on the same edge of the detector's
inverter, while PB is still above PL's running level. The loop then settles
from above on PL and the branches from below.

Drawn in the nfet row under the injector, the core passed DRC in both decks,
LVS, the lef check and its own row in `signoff run signoff/alc_core.toml`,
with its area unchanged at 22204 um2. On the extracted core the bench read a
peak of 102.2% at ff_hot and 100% at tt and ss_cold, and a release of 143.3
us at ss_cold (123.1 us before), against the limit of 500 us. At the seven
crossings on the schematic the worst peak was 104.8%, at ff_cold_high_rc;
``make -j 7 crossings`` on the extracted layout at commit 4ef867c read at
most 103.7%, at the same crossing, and a release of at most 117.9 us
(sf_cold).
