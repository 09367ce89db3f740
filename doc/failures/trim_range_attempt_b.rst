Trim range at the slow corner, attempt B: a convex trim with e = 0.25
=====================================================================

Convex trim, e = 0.25. Each unit of bits 0 to 3 got a quarter-unit
sub-unit that reaches PB only while its own bit and TRIM4 are high, through
two series nfets, and returns to PX through two parallel pfets otherwise.
The sub-units are the unit device itself, four in series for bit 0, two in
series for bit 1, one for bit 2 and two in parallel for bit 3. Since they
also draw on NY, the copy grew by half a device (two in series) and the
resistor segments were shortened by 2.8% (Rx 22.50 um, Rc 62.71 um) to
hold code 16. The code-16 mean was 248.6 nA at tt (247.1 nA before).

Every figure below comes from the schematic, through a scratch copy of
signoff/alcbiastree.toml (not committed) in which alc_core has no layout or
lef key, with

.. code-block:: sh

   signoff sim scratch.toml trim --corner tt,ss_cold,ff_hot -j 2

over the 30 fixed seeds at 27 C. Adding devices changes the draw that a
sample number gets, so only the ranges compare with the unchanged trim's,
not single samples. The unchanged trim's ranges from the same scratch run,
and the analysis that bounds every such attempt, are in the note "Trim
range at the slow corner".

.. list-table::
   :header-rows: 1

   * - Trim
     - Corner
     - trim_error (%)
     - trim_step_min
     - trim_step_max
     - Code 16 (nA)
   * - B
     - tt
     - 0.022 to 0.81
     - 0.847 to 0.967
     - 1.344 to 1.450, 30 miss
     - 242.7 to 254.6
   * - B
     - ss_cold
     - 0.011 to 0.77
     - 0.806 to 0.948
     - 1.352 to 1.452, 30 miss
     - 191.7 to 201.4
   * - B
     - ff_hot
     - 0.026 to 0.92
     - 0.848 to 0.964
     - 1.332 to 1.439, 30 miss
     - 304.9 to 319.4

B reached 250 nA from every slow part and kept the fast parts' steps near
1.0, but its upper steps averaged 1.30 to 1.32 of nominal and every part had
a step above 1.3.
