Crossings
=========

The locked corners pair slow process with cold and low supply, and fast
process with hot and high supply. Before the corners count as closed we ran
each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI. The crossings are defined in
``crossings/crossings.toml``, which includes ``signoff/alcbiastree.toml`` and
adds seven corners. ``make crossings`` runs every bench at every crossing with
``signoff sim ... --samples 0`` and leaves one log a run in
``build/crossings/``. Every crossing holds the tester's pin at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow and cold (the locked ss_cold)
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_cold_high_rc (passives against transistors)
     - ff
     - 1.98 V
     - 0 C
     - high
   * - ss_hot_low_rc (passives against transistors)
     - ss
     - 1.62 V
     - 70 C
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.62 V
     - 0 C, 70 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.62 V
     - 0 C, 70 C
     - typical

The slow-and-cold crossing is the locked ss_cold corner, which CI runs with
every bench at every landing, so it is not run again here. The sf and fs
corners take the kit's typical passives, since its resistor and capacitor
corners come only with ss and ff.

The benches are the shortest that exercise each block: startup and line for
the core (reference, start-up and fan-out), testpin for the receivers and
the observation path, mux for the mux alone, window for the comparator, and
top for the whole circuit with the sequencer in d_cosim.

Results
-------

Every row of the specification and of the project held at every crossing.
The figures below come from ``make crossings`` at commit d31c96a, with the
core and the six receivers simulated from their extracted layouts
(capacitance only) and the mux, window and standard cells from their
schematics. The row branch_accuracy is printed at every crossing by
``signoff sim`` but holds at tt only, so it is left out.

.. list-table:: Core and receivers
   :header-rows: 1

   * - Crossing
     - Branch (nA)
     - Start-up (us)
     - Line change (%)
     - Test-pin copy error (%)
     - RR on TP (nA)
     - Idle supply (nA)
   * - ff_hot_low
     - 335.7
     - 94.6
     - 0.35
     - 0.14
     - 338.9
     - 218.7
   * - ff_cold_high_rc
     - 192.0
     - 65.0
     - 0.73
     - 0.15
     - 194.9
     - 137.9
   * - ss_hot_low_rc
     - 337.5
     - 100.9
     - 0.36
     - 0.11
     - 340.9
     - 216.1
   * - sf_cold
     - 225.0
     - 153.3
     - 0.72
     - 0.15
     - 228.0
     - 148.1
   * - sf_hot
     - 279.8
     - 100.3
     - 0.38
     - 0.15
     - 283.1
     - 183.4
   * - fs_cold
     - 224.8
     - 140.8
     - 0.68
     - 0.10
     - 227.8
     - 149.0
   * - fs_hot
     - 279.4
     - 97.4
     - 0.37
     - 0.11
     - 282.7
     - 184.2

.. list-table:: Observation path and self-test
   :header-rows: 1

   * - Crossing
     - Window low, high (of RR)
     - Mux leakage (nA)
     - RR drop into TP (mV)
     - Pass bits, cycles
     - OTA tail copy (%)
     - Largest branch dip (%)
   * - ff_hot_low
     - 0.858, 1.144
     - 0.058
     - 9.7
     - 6, 55.5
     - 0.05
     - 6.4
   * - ff_cold_high_rc
     - 0.858, 1.145
     - 0.008
     - 0.5
     - 6, 55.5
     - 0.18
     - 7.1
   * - ss_hot_low_rc
     - 0.858, 1.144
     - 0.035
     - 20.5
     - 6, 55.5
     - 0.02
     - 6.4
   * - sf_cold
     - 0.858, 1.144
     - 0.064
     - 19.1
     - 6, 55.5
     - 0.03
     - 6.9
   * - sf_hot
     - 0.858, 1.144
     - 0.078
     - 10.0
     - 6, 55.5
     - 0.04
     - 6.7
   * - fs_cold
     - 0.858, 1.145
     - 0.061
     - 34.1
     - 6, 55.5
     - 0.01
     - 7.1
   * - fs_hot
     - 0.858, 1.145
     - 0.024
     - 9.1
     - 6, 55.5
     - 0.05
     - 6.5

The limits these figures are held to are the rows of
``signoff/alcbiastree.toml``: branch 160 to 380 nA, start-up within 500 us,
line change at most 5%, test-pin copy within 3%, idle supply at most 500 nA,
window trips 0.8314 to 0.8829 and 1.1086 to 1.1771 of RR, mux leakage at most
2.5 nA, RR drop at most 0.45 V, six pass bits within 64 cycles and the tail
copy within 3%. The largest branch dip (a 2 us average while the switches
change) has no row. It read 6.9% at tt in the same configuration, so the
crossings add nothing to it.

Failures
--------

No block stopped working and no row was missed at a crossing, so no row was
added to the configuration for a crossing. An earlier pass at commits fe0ccc8
and f75bcac, with every block still simulated from its schematic and the
first receiver, also met every row (worst branch 191.96 and 337.52 nA,
start-up 131.3 us at sf_cold, test-pin copy 0.19%).

The crossings are not run by CI. They should be run again whenever a
block's sizes or layout change.
