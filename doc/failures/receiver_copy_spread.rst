Test-pin copy spread of the drawn receiver
==========================================

The first drawn receiver had each lower device (XM1, the local diode, and XM3,
the observation replica) as two W 2 um L 16 um fingers, 64 um2 a device, in an
A B B A row with a dummy at each end. Its own sign-off passed, but the row
testpin_copy_spread (mean +- 3 sigma of the test-pin copy of branch 0 over 30
fixed-seed samples at tt, within +-3%) failed on the extracted receivers. The
same row had read -2.39 to +2.77% on the schematic with one W 4 um device.

A rerun of `signoff sim signoff/alcbiastree.toml testpin --corner tt` on that
layout gave a copy sigma of 1.13% and a mean +- 3 sigma from -3.51 to
+3.25% (extracted receivers). To separate the pair from the rest of the tree,
a scratch deck (not committed) ran the receiver bench with a signed copy error
over 200 fixed seeds at tt. It gave a sigma of 1.09%, so three sigma was about
3.3% whatever the draw, and the schematic had passed on a favourable set of
30 samples. The area of 64 um2 a device was too small for this row.

The fingers also moved the copy in the OTA tail. The kit models fingers apart
from one wide device, and the top bench still copied IN0 with one W 4 um
L 16 um device. On the extracted receivers the row ota_tail_copy read 8.1 to
13.9% high over the three corners.

Fix:

- Each lower device is four stacks of two W 2 um L 16 um fingers in series
  (W/L 0.25 as before, 256 um2, four times the area). The self-cascode devices
  keep their sizes, 64 times the lower W/L.
- The layout has two rows of ten fingers on one diffusion each. A row holds a
  dummy, two stacks of one device, two of the other and a dummy, and the upper
  row swaps A and B, so both devices share one centroid. Each stack's middle
  node is a contact column of its own with no wire, and the buses run in a
  channel between the rows.
- The OTA tail on branch 0 is built exactly like the receiver's diode.

The rows below come from `signoff sim signoff/alcbiastree.toml`, one bench at a
time, with 30 samples for the spread row and `--samples 0` at the three
corners for the others. All were run on the extracted receivers:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Pair copy sigma, scratch deck, 200 samples at tt
     - 1.09%
     - 0.51%
   * - testpin_copy_spread, 30 samples at tt
     - -3.51 to +3.25%
     - -1.49 to +1.79%
   * - ota_tail_copy, tt, ss_cold, ff_hot
     - 8.07 to 13.93%
     - 0.02 to 0.20%
   * - receiver_copy (receiver sign-off), three corners
     - 0.13 to 0.16%
     - 0.12 to 0.13%
   * - selftest_low_hold, three corners
     - 65.1 to 67.1%
     - 65.5 to 66.7%
   * - selftest_high_hold, three corners
     - 133.3 to 136.7%
     - 134.4 to 136.8%
   * - Startup time at ss_cold
     - 148.3 us
     - 149.7 us
   * - Receiver area
     - 1540 um2
     - 1891 um2

A copy of IN with one W 4 um L 16 um device under one W 16 um L 1 um device
reads 11.9 to 14.5% high against the new receiver, and the earlier two-finger
pair 0.4 to 3.9% high (a second scratch deck at tt, ss_cold and ff_hot).

With the new receivers the top bench's 30 samples at tt set all six pass bits
in every sample (selftest_yield), and the OTA tail's copy error stayed under
1.25% in every sample. The self-test faults are caught at every corner. Their
bench-only hold devices were then lengthened by about 11%, which brought the
held levels back near the bars (67.7 to 68.9% and 130.8 to 133.0% over the
three corners, `signoff sim` of selftest_low and selftest_high).
