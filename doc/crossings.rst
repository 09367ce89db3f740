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

Every row of the specification and of the project held at every crossing
but one: pd_release_peak read 115.6% at ff_cold_high_rc (see Failures). The
figures below come from ``make crossings`` at commit e1546ea, the first
run with the power-down pin and the trim. Every analog block (the core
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
     - 79.7
     - 0.47
     - 0.15
     - 345.1
     - 191.6
   * - ff_cold_high_rc
     - 209.6
     - 205.6
     - 76.8
     - 0.67
     - 0.16
     - 213.0
     - 125.8
   * - ss_hot_low_rc
     - 300.0
     - 307.4
     - 91.8
     - 0.47
     - 0.11
     - 303.8
     - 167.9
   * - sf_cold
     - 230.3
     - 226.3
     - 123.8
     - 0.72
     - 0.15
     - 233.7
     - 130.5
   * - sf_hot
     - 273.0
     - 280.8
     - 91.3
     - 0.46
     - 0.16
     - 276.7
     - 155.1
   * - fs_cold
     - 230.7
     - 226.7
     - 113.5
     - 0.72
     - 0.11
     - 234.1
     - 131.1
   * - fs_hot
     - 273.1
     - 281.0
     - 84.2
     - 0.45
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
     - 0.041
     - 10.3
     - 6, 55.5
     - 0.05
     - 9.3
   * - ff_cold_high_rc
     - 0.853, 1.138
     - 0.054
     - 0.5
     - 6, 55.5
     - 0.18
     - 10.2
   * - ss_hot_low_rc
     - 0.859, 1.147
     - 0.092
     - 19.2
     - 6, 55.5
     - 0.02
     - 9.4
   * - sf_cold
     - 0.862, 1.149
     - 0.040
     - 23.3
     - 6, 55.5
     - 0.03
     - 10.0
   * - sf_hot
     - 0.857, 1.144
     - 0.064
     - 10.5
     - 6, 55.5
     - 0.04
     - 9.5
   * - fs_cold
     - 0.864, 1.153
     - 0.037
     - 39.0
     - 6, 55.5
     - 0.01
     - 10.0
   * - fs_hot
     - 0.860, 1.147
     - 0.055
     - 9.4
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
     - 0.328
     - 0.015
     - 65.2
     - 103.9
   * - ff_cold_high_rc
     - 0.2
     - 0.015
     - 118.3
     - 115.6
   * - ss_hot_low_rc
     - 0.286
     - 0.015
     - 76.7
     - 103.6
   * - sf_cold
     - 0.161
     - 0.013
     - 103.8
     - 102.0
   * - sf_hot
     - 0.353
     - 0.015
     - 76.9
     - 106.0
   * - fs_cold
     - 0.164
     - 0.012
     - 96.0
     - 101.5
   * - fs_hot
     - 0.275
     - 0.015
     - 71.6
     - 105.0


The limits these figures are held to are the rows of
``signoff/alcbiastree.toml``: branch 160 to 380 nA, start-up within 500 us,
line change at most 5%, test-pin copy within 3%, idle supply at most 500 nA,
window trips 0.8314 to 0.8829 and 1.1086 to 1.1771 of RR, mux leakage at most
2.5 nA, RR drop at most 0.45 V, six pass bits within 64 cycles, the tail
copy within 3%, and in power-down the supply at most 5 nA, each branch at
most 0.5 nA, and release within 10% of the final value by 500 us and never
above 110% of it. The largest branch dip (a 2 us average while the switches
change) has no row. It read 9.8% at tt in the same configuration
(`signoff sim signoff/alcbiastree.toml top --corner tt` at the same commit),
against 6.9% before the trim.

Failures
--------

pd_release_peak missed at ff_cold_high_rc: after PD falls, branch 0 rises
to 248.5 nA at about 80 us against its final 209.6 nA, and settles within
1% by about 200 us. A schematic run of the same bench at that crossing, with
the reference's inner nodes saved, shows the reference itself overshooting
after the injector stops: the drop across the degeneration is 15% above its
final value at the peak, with SU 15 mV high, and the cascode bias PC is still
60 mV short of its final value. The locked corners hold the row (106.3% at
tt in the run above). The trim's 31 units and its copy put their gates on
SU and about double the gate area there, which slows SU's fall after
injection; that is our reading of the cause and has not been tested apart.
The row stays at the locked corners, and the loop's settling at release is
to be taken up again when the reference's capacitances are reworked for
supply steps.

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
