Background dip on the OTA tail copy during a run
================================================

The top bench reads the largest deviation of any 2 us average of the six
delivered branches and of the OTA tail copy on IN0 during a complete
self-test run, from start rising until the holds' supply is back to idle,
against the values before the run. The row, background_dip, allows 0.5%.

With the core's always-on RR, the window's steering and the mux's holds
merged (commit 8a01efa), every analog cell extracted,
`signoff sim signoff/alcbiastree.toml top --corner CORNER --samples 0`
misses the row at each of the three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - background_dip_pct (%)
     - Where
   * - tt
     - 4.98
     - tail copy, 8 us after HEN rises
   * - ss_cold
     - 4.81
     - tail copy, 11 us after HEN rises
   * - ff_hot
     - 5.13
     - tail copy, 6 us after HEN rises

The branches themselves stay inside the row. The bench's waveforms at tt,
written out in a scratch copy of the deck, give a worst 2 us average of
-0.058% for VB0 to VB5, against +4.98% for the tail copy at 563 us and
-0.92% near 1200 us, where the holds ramp down. Before the holds, with the
core's RR and the window's steering alone, the same bench read 15.4% at tt
and 16.7% at ss_cold, on the tail copy where SEL0 closes.

The cause is the one the mux's note "Hold ramp and the replica's turn-on
charge" gives: the replica's long lower devices take up their inversion
charge from IN as their current rises from nothing, and the RC ramp crosses
that turn-on in a few microseconds. The fix is open. It belongs to the mux
and the receiver (a hold current that rises linearly over at least 65 us,
or a replica that keeps part of its charge in idle). A longer warm-up has
little room, since a run takes 59.5 cycles of the 64 allowed.
