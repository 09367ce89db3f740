Window trip spread with RR at a fifth of a branch
=================================================

With RR at 50 nA, the window's seven-unit reference diode and its sinks run
at about 7 nA a unit, five times below the former current, and each copy of
the pfet mirror carries a fifth of the observed branch. Both mirrors sit
deeper in weak inversion, where a threshold offset costs more current, so the
trip spreads grew.

The first scaled mirror had ten 8/20 fingers in the diode and two in each
copy. On the extracted window,
`signoff sim signoff/alcbiastree.toml window --corner tt,ss_cold,ff_hot
--samples 30` read window_low_spread at 0.00906 at ss_cold, over its bar of
0.0086 (0.00787 on the schematic with its own draws, which shows how far 30
samples scatter). On scratch copies of the schematic (not committed), 30
samples at ss_cold gave 0.00704 low and 0.00989 high with fifteen fingers in
the diode and three in each copy, against 0.00787 and 0.00885 for ten and two.
Sink units of 8/20 would halve the nfet part as well, but they doubled the
sink column and slowed LOW and HIGH enough that 3 of the 30 samples missed a
trip in the bench's 40 us steps.

Fix: fifteen fingers in the diode and three in each copy, in one column of 23
with a dummy at each end. The same command on the extracted window then read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - window_low_spread
     - 0.00760
     - 0.00847
     - 0.00665
   * - window_high_spread
     - 0.00787
     - 0.00868
     - 0.00686
   * - window_low_threshold
     - 0.849
     - 0.859
     - 0.840
   * - window_high_threshold
     - 1.134
     - 1.147
     - 1.124

The low spread keeps only 1.5% of its bar at ss_cold, so the nfet units are
the next place to spend area if a later draw of seeds misses it.
