Window trip spread at ss_cold
=============================

The window's spread rows (window_low_spread at most 0.0086, window_high_spread
at most 0.0114, sigma of the trip ratio over 30 fixed seeds) were first judged
at tt only, where they passed. Sampled at every corner, the schematic missed
both bars at ss_cold. At that corner every mirror runs deepest in weak
inversion, so a threshold offset costs the most current.

Each trip ratio is set by two mirrors in series. The pfet mirror copies the
observed current from CMP into LOW and HIGH, and the nfet units copy RR into
the two sinks. Widening one side at a time on a scratch copy of the schematic
(not committed) split the variance of the low ratio at ss_cold into about
4.5e-5 from the pfets and 3.3e-5 from the nfet units. Doubling the nfet lower
devices to 8/20 brought the sigmas only to 0.0082 and 0.0113. An L of 40 um
for the pfets is outside the kit's model bins, so the pfet fingers were
widened instead.

Fix: the diode and both copies are still three fingers each, now 8/20 instead
of 4/20. CMP charges more slowly, and the trip delay at ss_cold grew to at most
12.5 us (mismatch samples), well inside the 60 us before a self-test slot
samples the window.

The figures come from `signoff sim signoff/alcbiastree.toml window --samples 30`
on the schematic at the three corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - 4/20 fingers
     - 8/20 fingers
   * - window_low_spread, tt / ss_cold / ff_hot
     - 0.00765 / 0.00883 / 0.00641
     - 0.00649 / 0.00745 / 0.00555
   * - window_high_spread, tt / ss_cold / ff_hot
     - 0.00997 / 0.0116 / 0.00827
     - 0.00869 / 0.00984 / 0.00725
   * - window_low_threshold at ss_cold
     - 0.858
     - 0.863
   * - window_high_threshold at ss_cold
     - 1.144
     - 1.152
   * - Trip delay at ss_cold, mismatch samples
     - 4.4 to 9.0 us
     - 4.8 to 12.5 us

selftest_yield (30 samples at tt) still set all six pass bits in every
sample with the new fingers.
