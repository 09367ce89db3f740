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
the observation path, mux for the mux alone, window for the comparator,
top for the whole circuit with the sequencer in d_cosim, and powerdown for
the release from power-down.

Results
-------

Every row of the specification and of the project held at every crossing.
The figures below come from ``make -j 7 crossings`` at commit 4ef867c, with
the start-up's loop tie that fixed the overshoot after release (see
Failures). Every analog block (the core
with its trim at code 16, the six receivers, the mux and the window) is
simulated from its extracted layout (capacitance only), and the standard
cells from their schematics. Every simulation integrates with gear. The row
branch_accuracy is printed at every crossing by ``signoff sim`` but holds
at tt only, so it is left out. The silicon column is the startup bench's
silicon_na, branch 0 with res_xhigh_po's temperature coefficient put back on
Rx alone.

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
     - 341.6
     - 351.1
     - 96.8
     - 0.49
     - 0.15
     - 345.1
     - 191.6
   * - ff_cold_high_rc
     - 209.6
     - 205.6
     - 79.5
     - 0.89
     - 0.16
     - 213.0
     - 125.8
   * - ss_hot_low_rc
     - 300.0
     - 307.4
     - 108.9
     - 0.51
     - 0.11
     - 303.9
     - 167.9
   * - sf_cold
     - 230.3
     - 226.3
     - 153.4
     - 0.96
     - 0.15
     - 233.7
     - 130.5
   * - sf_hot
     - 273.0
     - 280.9
     - 103.5
     - 0.52
     - 0.16
     - 276.7
     - 155.1
   * - fs_cold
     - 230.7
     - 226.7
     - 145.2
     - 0.88
     - 0.11
     - 234.1
     - 131.1
   * - fs_hot
     - 273.1
     - 281.0
     - 97.5
     - 0.50
     - 0.11
     - 276.9
     - 155.6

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
     - 0.055
     - 9.9
     - 6, 55.5
     - 0.05
     - 9.3
   * - ff_cold_high_rc
     - 0.853, 1.138
     - 0.026
     - 0.5
     - 6, 55.5
     - 0.18
     - 10.2
   * - ss_hot_low_rc
     - 0.859, 1.147
     - 0.046
     - 18.0
     - 6, 55.5
     - 0.02
     - 9.4
   * - sf_cold
     - 0.862, 1.149
     - 0.142
     - 18.9
     - 6, 55.5
     - 0.03
     - 10.0
   * - sf_hot
     - 0.857, 1.144
     - 0.076
     - 9.8
     - 6, 55.5
     - 0.04
     - 9.5
   * - fs_cold
     - 0.864, 1.153
     - 0.076
     - 34.4
     - 6, 55.5
     - 0.01
     - 10.0
   * - fs_hot
     - 0.860, 1.147
     - 0.027
     - 9.0
     - 6, 55.5
     - 0.05
     - 9.6

.. list-table:: Power-down
   :header-rows: 1

   * - Crossing
     - Supply in power-down (nA)
     - Branch in power-down (nA)
     - Release (us)
     - Peak after release (%)
   * - ff_hot_low
     - 0.329
     - 0.015
     - 70.1
     - 100.0
   * - ff_cold_high_rc
     - 0.201
     - 0.015
     - 53.3
     - 103.7
   * - ss_hot_low_rc
     - 0.286
     - 0.015
     - 79.2
     - 100.0
   * - sf_cold
     - 0.162
     - 0.013
     - 117.9
     - 100.0
   * - sf_hot
     - 0.355
     - 0.015
     - 73.4
     - 100.0
   * - fs_cold
     - 0.163
     - 0.012
     - 113.6
     - 100.0
   * - fs_hot
     - 0.275
     - 0.015
     - 68.8
     - 100.0


The limits these figures are held to are the rows of
``signoff/alcbiastree.toml``: branch 160 to 380 nA, start-up within 500 us,
line change at most 5%, test-pin copy within 3%, idle supply at most 500 nA,
window trips 0.8314 to 0.8829 and 1.1086 to 1.1771 of RR, mux leakage at most
2.5 nA, RR drop at most 0.45 V, six pass bits within 64 cycles, the tail
copy within 3%, and in power-down the supply at most 5 nA, each branch at
most 0.5 nA, and release within 10% of the final value by 500 us and never
above 110% of it. The largest branch dip (a 2 us average while the switches
change) has no row. It read 9.8% at tt in the same configuration
(`signoff sim signoff/alcbiastree.toml top --corner tt` at commit e1546ea),
against 6.9% before the trim.

Against the run at commit e1546ea, the loop tie lengthened the start-up at
every crossing (sf_cold 123.8 to 153.4 us) and raised the line change (sf_cold
0.72 to 0.96%). The line bench reads the low supply 240 to 290 us after the
ramp, while the branches still creep towards their final value, so a slower
start-up's tail adds to its figure; that is our reading, not tested apart.

Failures
--------

The run at commit e1546ea, the first with the power-down pin and the trim,
missed pd_release_peak at ff_cold_high_rc: after PD falls, branch 0 rose to
248.5 nA at about 80 us against its final 209.6 nA (115.6%). Every other
row held there. The full run of ``signoff/alcbiastree.toml`` then missed the
same row at the locked ff_hot (112.8%). The cause was the trim's split of
the loop's own diode PL from the fan-out diode PB, and the fix the start-up's
loop tie; both are in the failure note on the release overshoot. The run
above, at commit 4ef867c, reads at most 103.7% (ff_cold_high_rc).

The pass at commit 34a85cc, before power-down and trim, met every row
(worst branch 211.8 and 344.5 nA, start-up 143.6 us at sf_cold). The pass
at commit d31c96a, on the first drawn core with its res_xhigh_po
degeneration and the trapezoidal rule, also met every row (worst branch
192.0 and 337.5 nA, start-up 153.3 us at sf_cold). An earlier pass at
commits fe0ccc8 and f75bcac, with every block still simulated from its
schematic and the first receiver, also met every row (worst branch 191.96
and 337.52 nA, start-up 131.3 us at sf_cold, test-pin copy 0.19%).

The crossings are not run by CI. They should be run again whenever a
block's sizes or layout change.
