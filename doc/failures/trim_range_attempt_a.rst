Trim range at the slow corner, attempt A: a larger linear step
==============================================================

Larger linear step. A fourth copy device XL4 (W 8 um, L 6 um) on NY,
so every unit is about 1.85% of the code-16 branch. The resistor was left
alone, because the copy's share at code 16 adds to PB and to the
degeneration's current in nearly the same proportion. The code-16 mean
stayed at 195.2 nA at ss_cold (195.4 nA before) and 310.2 nA at ff_hot.

Every figure below comes from the schematic, through a scratch copy of
signoff/alcbiastree.toml (not committed) in which alc_core has no layout or
lef key, with

.. code-block:: sh

   signoff sim scratch.toml trim --corner tt,ss_cold,ff_hot -j 2

over the 30 fixed seeds at 27 C. This attempt was run at ss_cold and ff_hot
only. Adding devices changes the draw that a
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
   * - A
     - ss_cold
     - 0.039 to 3.01, 6 miss
     - 0.952 to 1.125
     - 1.296 to 1.409, 28 miss
     - 188.9 to 202.4
   * - A
     - ff_hot
     - 0.064 to 1.11, 3 miss
     - 0.970 to 1.136
     - 1.270 to 1.425, 19 miss
     - 300.8 to 320.9

A raised every step, so it failed both ways. The slowest parts still fell
short at code 31 (242.5 nA from 188.9 nA), and at ff_hot a step near 250 nA
passed 5 nA, so three fast parts trimmed to more than 1%.
