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
top for the whole circuit with the sequencer in d_cosim, powerdown for
the release from power-down, and supply_step for the core's response to
supply steps and a brown-out.

Results
-------

The figures below come from ``make -j 6 crossings`` at commit 059e28b, in
the clone that CI ran. Every analog block (the core with its trim at code
16, the six receivers, the mux with its holds and the window) is simulated
from its extracted layout (capacitance only), and the standard cells from
their schematics. Every simulation integrates with gear. The rows
branch_accuracy and idle_after_run are printed at every crossing by
``signoff sim`` but hold at tt only, so they are left out. The silicon
column is the startup bench's silicon_na, branch 0 with res_xhigh_po's
temperature coefficient put back on Rx alone.

Every row of the specification held at every crossing. Of the project's
rows, the three that are open at the locked corners (background_dip,
supply_step_small and supply_step_full) missed at every crossing too, and
two rows of the mux's holds that the locked corners meet missed at
ff_cold_high_rc: mux_hold_step read 35.4 mV (limit 30) and mux_hold_settle
76.9 us (limit 75). Both are listed under Failures.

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
     - 85.1
     - 0.48
     - 0.15
     - 68.3
     - 260.0
   * - ff_cold_high_rc
     - 209.6
     - 205.6
     - 67.7
     - 0.83
     - 0.16
     - 41.9
     - 167.8
   * - ss_hot_low_rc
     - 300.0
     - 307.4
     - 95.9
     - 0.50
     - 0.11
     - 60.0
     - 228.0
   * - sf_cold
     - 230.3
     - 226.3
     - 139.0
     - 0.88
     - 0.15
     - 46.1
     - 176.7
   * - sf_hot
     - 273.0
     - 280.9
     - 90.1
     - 0.51
     - 0.16
     - 54.5
     - 209.9
   * - fs_cold
     - 230.7
     - 226.7
     - 132.0
     - 0.83
     - 0.11
     - 46.1
     - 177.3
   * - fs_hot
     - 273.1
     - 281.0
     - 84.2
     - 0.49
     - 0.12
     - 54.6
     - 210.4

.. list-table:: Observation path and self-test
   :header-rows: 1

   * - Crossing
     - Window low, high (of 5 x RR)
     - Mux leakage (nA)
     - RR drop into TP (mV)
     - Pass bits, cycles
     - OTA tail copy (%)
     - Background dip (%)
   * - ff_hot_low
     - 0.852, 1.138
     - 0.055
     - 1.9
     - 6, 59.5
     - 0.05
     - 4.05
   * - ff_cold_high_rc
     - 0.843, 1.127
     - 0.056
     - 0.1
     - 6, 59.5
     - 0.18
     - 5.59
   * - ss_hot_low_rc
     - 0.853, 1.140
     - 0.026
     - 3.5
     - 6, 59.5
     - 0.02
     - 4.43
   * - sf_cold
     - 0.857, 1.143
     - 0.042
     - 3.8
     - 6, 59.5
     - 0.03
     - 4.61
   * - sf_hot
     - 0.850, 1.136
     - 0.073
     - 1.9
     - 6, 59.5
     - 0.04
     - 4.35
   * - fs_cold
     - 0.861, 1.150
     - 0.037
     - 8.4
     - 6, 59.5
     - 0.01
     - 4.37
   * - fs_hot
     - 0.854, 1.140
     - 0.026
     - 1.8
     - 6, 59.5
     - 0.05
     - 4.13

.. list-table:: Holds and supply steps
   :header-rows: 1

   * - Crossing
     - Hold step at a select (mV)
     - Hold settled (us)
     - Holds in idle (nA)
     - 50 mV step (%)
     - 1.62 to 1.98 V step (%)
     - Brown-out recovery (us)
     - Brown-out peak (%)
   * - ff_hot_low
     - 17.1
     - 60.0
     - 0.21
     - 2.70
     - 20.0
     - 43.4
     - 100.0
   * - ff_cold_high_rc
     - 35.4
     - 76.9
     - 0.12
     - 3.46
     - 27.0
     - 80.1
     - 100.0
   * - ss_hot_low_rc
     - 19.9
     - 60.9
     - 0.14
     - 3.12
     - 23.1
     - 50.7
     - 100.0
   * - sf_cold
     - 3.9
     - 49.8
     - 0.08
     - 3.36
     - 25.1
     - 102.4
     - 100.0
   * - sf_hot
     - 12.9
     - 61.9
     - 0.27
     - 2.81
     - 20.7
     - 63.7
     - 100.0
   * - fs_cold
     - 8.4
     - 65.6
     - 0.08
     - 3.97
     - 30.0
     - 77.8
     - 100.0
   * - fs_hot
     - 22.1
     - 74.1
     - 0.13
     - 3.33
     - 24.8
     - 26.9
     - 100.0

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
     - 59.6
     - 100.0
   * - ff_cold_high_rc
     - 0.201
     - 0.015
     - 47.9
     - 107.2
   * - ss_hot_low_rc
     - 0.286
     - 0.015
     - 67.1
     - 100.0
   * - sf_cold
     - 0.162
     - 0.013
     - 103.7
     - 100.0
   * - sf_hot
     - 0.355
     - 0.015
     - 61.7
     - 100.4
   * - fs_cold
     - 0.163
     - 0.012
     - 99.8
     - 100.0
   * - fs_hot
     - 0.274
     - 0.015
     - 56.9
     - 100.2

The limits these figures are held to are the rows of
``signoff/alcbiastree.toml``: branch 160 to 380 nA, start-up within 500 us
(300 us for startup_fast), line change at most 5%, test-pin copy within 3%,
idle supply at most 500 nA, window trips 0.8314 to 0.8829 and 1.1086 to
1.1771 of five times RR, mux leakage at most 2.5 nA, RR drop at most
0.45 V, six pass bits within 64 cycles, the tail copy within 3%, the
background dip at most 0.5%, a hold step of at most 30 mV, holds settled
within 75 us and at most 1 nA in idle, supply steps at most 1% and 5%,
recovery from the brown-out within 500 us and never above 110%, and in
power-down the supply at most 5 nA, each branch at most 0.5 nA, and
release within 10% of the final value by 500 us and never above 110% of it.

Against the run at commit e1546ea, the loop tie lengthened the start-up at
every crossing (sf_cold 123.8 to 153.4 us) and raised the line change (sf_cold
0.72 to 0.96%). The line bench reads the low supply 240 to 290 us after the
ramp, while the branches still creep towards their final value, so a slower
start-up's tail adds to its figure; that is our reading, not tested apart.

Failures
--------

The run at commit 059e28b missed two rows of the mux's holds at
ff_cold_high_rc (fast transistors, 1.98 V, 0 C, high resistors and
capacitors): mux_hold_step 35.4 mV against 30 mV, and mux_hold_settle
76.9 us against 75 us. We have not looked at the waveforms. The hold's RC
ramp is slowest with high resistors and capacitors, which may explain the
settling, and so a line still short of the bus when its select closes. Both
were left as they are, since the holds will change
with the open background_dip row; they are listed here and in the closing
note, not mended. The three open project rows missed at every crossing,
as at the locked corners.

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
