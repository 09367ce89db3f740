Trim range at the slow corner, attempt C: a convex trim with e = 1/8
====================================================================

Convex trim, e = 1/8. As B, with the sub-units eight, four, two and one
devices in series for bits 0 to 3, the copy grown by a third of a device
(three in series) and the segments shortened by 1% (Rx 22.92 um,
Rc 63.87 um). The code-16 mean was 247.0 nA at tt.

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
   * - C
     - tt
     - 0.024 to 0.77
     - 0.883 to 0.971
     - 1.212 to 1.315, 1 miss
     - 241.6 to 254.5
   * - C
     - ss_cold
     - 0.026 to 3.46, 15 of 29 miss
     - 0.837 to 0.952
     - 1.228 to 1.328, 2 miss
     - 190.8 to 201.3
   * - C
     - ff_hot
     - 0.003 to 0.88
     - 0.871 to 0.969
     - 1.199 to 1.301, 1 miss
     - 303.6 to 319.1


C held the upper steps to a mean of about 1.18, which still left four parts
with a step above 1.3, and every ss_cold part under 195.4 nA at code 16
then missed trim_error.
