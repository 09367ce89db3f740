alcbiastree datasheet
=====================

Design
------

alcbiastree is a bias tree for sky130A that delivers six 250 nA currents to
the integrator OTAs of a metering chip's delta-sigma modulators. We
distribute currents, not gate voltages. A weak-inversion beta-multiplier
reference (nfet_01v8, K = 8) sets a PTAT current, and a
cascoded pfet fan-out sources one current per branch over a 1.5 mm line. The
reference's degeneration is res_xhigh_po (Rx) in series with res_generic_po
(Rc = 2.68 Rx), whose temperature coefficients cancel, so the resistance is
flat within about 0.2% over 0 to 70 C and the branch current is PTAT. At
each OTA a receiver sinks the branch into a self-cascoded local nfet diode,
which the OTA's tail pair mirrors, and an equal replica beside it returns a
copy of the current that actually arrived. A ground shift between core and
consumer therefore moves the delivered current very little, while a plain
gate-voltage mirror would move by tens of percent (see the ground-shift
table below).

Every replica, and a replica RR of the reference current, can be routed
through a transmission-gate mux to the analog test pin TP or to a window
comparator. RR is one fan-out unit, a fifth of a branch, that runs all the
time into the window's own nfet diode, and the window's pfet mirror divides
the observed current by five, so the window trips at 6/7 and 8/7 of five
times RR. Only observe with msel 6 takes RR off that diode, to TP. The sequencer
(rtl/alc_selftest.sv) steps the mux through the six branches after a start
pulse and sets one pass bit for each branch that lies inside the window.
While no run is active its clock is gated by a sky130_fd_sc_hd__dlclkp cell
and only the start and code synchronisers are clocked.

PD high resets the sequencer at once, as a low RDY does, so every switch
opens and the pass bits clear. The reset is released on the second clock
edge after PD is low and RDY high. A run then needs start to be seen low
and rise again, so a start pin held high across the release starts nothing.

Every analog block is drawn in Magic: the core (reference, start-up,
fan-out, replica mirrors, trim), the receiver, the mux and the window.
Every bench simulates the four from their extracted netlists (capacitance
only), and the standard cells from their schematics. The drawn core covers
22204 um2, the receiver 1890.7 um2, the mux 5377.9 um2 and the window
15569 um2 (signoff's area_um2 of each cell in the CI run of commit
059e28b).

.. image:: alc_core_layout.png
   :width: 45%
.. image:: alc_receiver_layout.png
   :width: 45%
.. image:: alc_mux_layout.png
   :width: 60%
.. image:: alc_window_layout.png
   :width: 30%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - PD
     - in
     - Power-down, 1.8 V logic. High turns off the reference, the fan-out and the start-up, holds RDY low and leaves every branch under 0.5 nA. When it falls the core starts afresh, as at power-up
   * - TRIM[4:0]
     - in
     - Static trim of the reference from the chip's fuses, 1.8 V logic. Code 16 is untrimmed, and each code moves every branch by about 1.5% of its untrimmed value
   * - OUT[5:0]
     - current out
     - Sourced branch currents, 250 nA, each to one receiver over its line
   * - IN[5:0]
     - to the OTA
     - Local diode gate of each receiver, mirrored by the OTA's tail pair
   * - TP
     - analog
     - Test pin, carries the selected replica with the pin held at 0.9 V
   * - clk
     - in
     - 100 kHz self-test clock
   * - start
     - in
     - Held high for a self-test run, which begins on the rising edge. Taking it low ends the run, finished or not
   * - msel[2:0]
     - in
     - Observe mode while start is low: 0 to 5 put that branch's replica on TP, 6 puts RR, 7 selects none
   * - pass[5:0]
     - out
     - One bit for each branch found inside the window by the last run
   * - RDY
     - out
     - The start-up detector has switched. It rises before the branches settle, so the branches are used, trimmed or tested only once the start-up time (Figures) has passed after the supply ramp or PD release. Holds the sequencer in reset while low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 V to 1.98 V, ramp of 10 us or slower
   * - Temperature
     - 0 C to 70 C
   * - Self-test clock
     - 100 kHz
   * - Load of each branch
     - Its receiver at the end of 1.5 mm of line
   * - Test pin
     - Held at 0.9 V by the tester

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C)
and ff_hot (ff, 1.98 V, 70 C, low R and C). Every figure is untrimmed
(code 16) with PD low, except those of the next section.

Figures
-------

Each row below is judged by signoff at every corner, except the branch
accuracy and the supply current, which the specification holds at tt
alone, and the logic bench and flow rows, which run once with no analog
corner. Least and greatest are taken over the corners, and typical is the
tt run. Mismatch rows use 30 fixed-seed samples at tt, and the window's two
spread rows, the silicon population row and rr_spread 30 at each of the
three corners. A row marked stretch is printed but gates nothing. Every row
of the specification is met, the stretch row for the local diode gm
included, except trim_error at ss_cold, which is out of reach with five
bits. Three project rows are not met yet: background_dip and the two
supply-step rows (the section on the self-test while converting). Every simulation integrates with gear. The status column is signoff's own word, which reads
"on the schematic" for every simulated row, because the configuration is
of kind models. The source column says what was simulated.

.. include:: datasheet_figures.rst

We note the following about the figures.

- ngspice drops the temperature coefficient of res_xhigh_po but keeps
  res_generic_po's, so the simulated branch current falls short of PTAT
  and the simulated resistance rises with temperature. The silicon estimate
  puts the kit's tc1 and tc2 back on Rx alone, with Rx and Rc read from the
  voltages across them in the same run:
  I_si = I_sim (Rx + Rc) / (Rx (1 + a) + Rc), a = tc1 (T - 25) + tc2 (T - 25)^2.
  The startup bench prints it for the branch curve below (dashed line), the
  mismatch bench for the row silicon_population, the model bench for the
  rows silicon_min and silicon_max, and the gm bench for the rows
  resistance_flatness and diode_gm_tempco.
- The local diode gm over 0 C to 70 C (a stretch goal) is met, because the
  silicon resistance is flat and gm = I / (n UT) then stays nearly
  constant.
- The supply current row is the analog circuit's own current. The
  sequencer's idle leakage and clock power come from the routed logic with
  the kit's Liberty (typical corner), not from a transistor simulation.
  They are given under Idle logic power.
- The noise figures below are estimates that no row gates. Of the
  ground-shift figures, only the delivered branch is a row (at most 0.1%),
  and the plain mirror beside it is printed for comparison.

Curves
------

Branch current against temperature and supply at tt, simulated on the
extracted core, with the silicon estimate at 1.8 V:

.. image:: datasheet_branch.png

Start-up of the six branches after a 10 us supply ramp at each corner:

.. image:: datasheet_startup.png

Chip-to-chip spread of branch 0 over the mismatch samples, and the test-pin
copy error of each branch at each corner:

.. image:: datasheet_spread.png
   :width: 45%
.. image:: datasheet_testpin.png
   :width: 45%

Window outputs against the observed current over RR. The grey bands are the
trip-point limits of 6/7 and 8/7 within 3%:

.. image:: datasheet_window.png
   :width: 45%
.. image:: datasheet_noise.png
   :width: 45%

Self-test run of the whole circuit at tt, transistors with the sequencer's
RTL in d_cosim:

.. image:: datasheet_selftest.png

Power-down and trim
-------------------

With PD high the core's holds pull PB and PC to VDD and SU and the
start-up detector to VSS, and a pfet in series with the injector's source
opens, so nothing in the analog part conducts but leakage. When PD falls
the detector node is still low and the injector starts the reference as at
power-up. Until the detector's inverter switches, an nfet ties the loop's
own diode PL to the slower fan-out diode PB, and a second nfet in series
with the injector stops it on the same edge, so the loop is let go while
PB is still above PL's running level and the branches settle from below
(the failure note on the release overshoot). The sequencer stays powered
and is held in reset. A run that PD
cuts sets no pass bit, and a new run is needed.

RDY says that the run detector has switched, not that the branches are in
range. The detector rises on any PB current above its leak, and the
operating point has a state of a fraction of a nanoamp with RDY high (the
failure note on the start-up detector's dead state). The start-up from
power-up, the release from power-down and the supply-step bench's
brown-out to 0.9 V did not reach it in their benches, and whether the
self-test fails in that state has not been simulated. After a supply dip to
0 V, RDY can return at once while the branches restart, and a self-test run
started then fails branches that are still low (simulations of the extracted
core with its receivers, mux and window, outside the project's benches).

TRIM[4:0] steers 31 equal units, copies of the reference's wide side, into
or away from the fan-out diode PB, so the branch is linear in the code
(`the trim description <trim.rst>`_). The tester trims each part once at 27 C:

1. Power up with TRIM at 16 and wait the start-up time (Figures) after the
   supply ramp; RDY alone comes too early.
2. Set msel to 0 so that branch 0's replica is on TP, with TP held at
   0.9 V, and read its current at each code (32 readings, or a binary
   search over the monotonic code).
3. Keep the code whose reading lies nearest 250 nA, and blow it into the
   fuses.

The replica reads branch 0 within 0.15% at every corner (row
testpin_copy), so the reading on TP stands for the delivered branch.

.. include:: datasheet_modes.rst

Self-test while converting, and supply steps
--------------------------------------------

A run must not disturb the OTAs that the branches bias. Nothing that a run
switches hangs on the fan-out's bias: RR stays on the same diode from idle
into a run, so the delivered branches move by well under 0.1% in 2 us
averages. During a run the mux holds every unselected replica line near the
comparator's level, so that closing a line's select moves it by millivolts.
The holds follow an RC ramp on HEN less a follower's VGS, rise and fall over
about 50 us without the clock, and draw nothing in idle. While they are up
the mux draws about one replica's current for each held line (about 1 to
1.7 uA over the corners), which the table below gives as the supply during
a run.

Each replica's turn-on, when its hold first lifts the line from VSS, gives
up inversion charge from its gate on the consumer's diode, and the OTA's
tail copy reads it. The row background_dip, which holds every 2 us average
of the six branches and of the OTA tail copy to 0.5% of its level before the
run, is therefore not met yet (the failure notes on the tail copy and on
the replica's turn-on charge).

A supply step reaches every fan-out unit's VSG through the part of PB's
capacitance that goes to nets other than VDD. On the extracted core PB has
about 6.0 pF in all, of which 0.32 pF goes to other nets (a small-signal
run at 1 MHz on the extracted core at tt, the failure note on supply
steps). The rows supply_step_small and supply_step_full take each branch's
largest deviation from its settled level after a 50 mV step and after a
step between 1.62 V and 1.98 V, both with 1 us edges.

.. include:: datasheet_disturbances.rst

Mismatch population
-------------------

The mismatch bench runs 300 fixed seeds at each corner outside CI
(``make population``), on the extracted core and receivers. Every seed must
give an operating point, and the table says how many did not. Sigma is the
chip-to-chip spread of branch 0 in silicon, and the pair sigma is that of
the difference between branches 0 and 5.

.. include:: datasheet_population.rst

Ground shift and noise
----------------------

The ground bench moves the consumers' ground by +50 mV and then -50 mV
against the core's, and prints the change of a delivered branch, of the
OTA tail that mirrors it, and of a plain gate-voltage mirror driven from the
core's ground. The plain mirror is part of the bench only, for comparison.

The noise bench runs .noise on the extracted core with the receivers and
gives the noise of branch 0 at its receiver. The kit's res_xhigh_po is a
behavioural resistor that .noise treats as noiseless, so the bench injects
its thermal noise, 4kT/R of Rx as it measures it, as a current source across
Rx. Rc (res_generic_po) is a plain resistor and makes its own noise, which
the transistor figure includes. The noise figures are therefore an
estimate from .noise and have not been measured.

.. include:: datasheet_estimates.rst

Idle logic power
----------------

The flow bench routes the sequencer with the kit's stock OpenROAD flow and
reports its idle power with the Liberty of the typical corner on the routed
parasitics, with start low, msel at 7 and the clock gate closed (table
above). This is a Liberty figure, not a transistor simulation, and it leaves
out the clk input net, which the block does not drive. Besides the start
synchroniser, the reset synchroniser and the two flops that detect an msel
code other than 7 stay clocked at idle, because observe mode must wake the
gate. Those six flops and their three clock buffers give most of the idle
power.

Model
-----

model/alcbiastree.sv is a real-number model of the whole block with the
sequencer's RTL inside, for the chip's top-level simulations. Each branch is
g(TRIM) I0 (1 + s (VDD - 1.8)) with a first-order start-up after its delay,
and zero below the supply at which the reference stops. The model also
carries the test-pin copy with its gain, the window with its two thresholds
as ratios of RR, and RDY. RR and the supply current scale with g(TRIM) as
the branches do. A branch can be held at a ratio of its current for fault
studies. The defaults are the fit at tt, and the model bench fits every
parameter at its own corner from short runs of the extracted core,
receivers, mux and window.

In power-down (pd high) RDY falls, the sequencer is held in reset and every
current decays to zero with the fitted time constant pd_tau_us. The release
is a fresh start-up, with the delays and time constant of a power-up. The
trim gain is g = 1 + a (TRIM - 16) + b (TRIM - 16)^2. The model bench fits a
and b at each corner from a run of the transistors at codes 0, 8, 16, 24
and 31, and pd_tau_us from PD raised at the end of the same run.

The model bench then runs the model and the transistors at four supplies
that were not fitted, with branch 2 held near 68%, and at codes 5 and 27,
which were not fitted either, and reports the largest difference of branch
current over both checks (row model_agreement). The silicon rows
silicon_min and silicon_max come from the same bench.

.. image:: datasheet_model.png

The long supply-ripple record (1 s with 100 mV of 50 Hz on VDD) is made
from the model by ``make ripple`` and kept in `the ripple record
<ripple.rst>`_.
