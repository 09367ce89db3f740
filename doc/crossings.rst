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
The figures below come from ``make crossings`` at commit 34a85cc, with
every analog block (the core, with Rx of res_xhigh_po in series with Rc of
res_generic_po, the six receivers, the mux and the window) simulated from
its extracted layout (capacitance only), and the standard cells from their
schematics. The core and the receivers are the same drawings as in the
previous run at commit 7aadf83, and the first table's figures came out the
same to the digits shown. Every simulation integrates with gear. The row branch_accuracy is
printed at every crossing by ``signoff sim`` but holds at tt only, so it is
left out. The silicon column is the startup bench's silicon_na, branch 0
with res_xhigh_po's temperature coefficient put back on Rx alone.

.. list-table:: Core and receivers
   :header-rows: 1

   * - Crossing
     - Branch (nA)
     - Branch in silicon (nA)
     - Start-up (us)
     - Line change (%)
     - Test-pin copy error (%)
     - RR on TP (nA)
     - Idle supply (nA)
   * - ff_hot_low
     - 344.5
     - 354.2
     - 92.6
     - 0.35
     - 0.15
     - 347.8
     - 223.2
   * - ff_cold_high_rc
     - 211.8
     - 207.7
     - 62.2
     - 0.67
     - 0.16
     - 214.8
     - 147.0
   * - ss_hot_low_rc
     - 302.4
     - 309.9
     - 104.4
     - 0.37
     - 0.11
     - 305.8
     - 195.6
   * - sf_cold
     - 233.4
     - 229.4
     - 143.6
     - 0.70
     - 0.15
     - 236.4
     - 153.2
   * - sf_hot
     - 275.4
     - 283.4
     - 100.5
     - 0.38
     - 0.16
     - 278.7
     - 180.8
   * - fs_cold
     - 233.2
     - 229.2
     - 137.0
     - 0.66
     - 0.11
     - 236.3
     - 153.6
   * - fs_hot
     - 275.0
     - 282.9
     - 96.6
     - 0.37
     - 0.11
     - 278.3
     - 181.2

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
     - 0.858, 1.146
     - 0.057
     - 9.9
     - 6, 55.5
     - 0.05
     - 6.4
   * - ff_cold_high_rc
     - 0.853, 1.138
     - 0.010
     - 0.5
     - 6, 55.5
     - 0.18
     - 7.1
   * - ss_hot_low_rc
     - 0.859, 1.147
     - 0.034
     - 18.2
     - 6, 55.5
     - 0.02
     - 6.6
   * - sf_cold
     - 0.862, 1.149
     - 0.062
     - 20.4
     - 6, 55.5
     - 0.03
     - 7.0
   * - sf_hot
     - 0.857, 1.144
     - 0.079
     - 9.8
     - 6, 55.5
     - 0.04
     - 6.7
   * - fs_cold
     - 0.864, 1.153
     - 0.069
     - 35.6
     - 6, 55.5
     - 0.01
     - 7.0
   * - fs_hot
     - 0.860, 1.147
     - 0.024
     - 8.9
     - 6, 55.5
     - 0.05
     - 6.7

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
added to the configuration for a crossing. The pass at commit d31c96a, on the
first drawn core with its res_xhigh_po degeneration and the trapezoidal rule,
also met every row (worst branch 192.0 and 337.5 nA, start-up 153.3 us at
sf_cold). An earlier pass at commits fe0ccc8
and f75bcac, with every block still simulated from its schematic and the
first receiver, also met every row (worst branch 191.96 and 337.52 nA,
start-up 131.3 us at sf_cold, test-pin copy 0.19%).

The crossings are not run by CI. They should be run again whenever a
block's sizes or layout change.
