Design review
=============

The plan was reviewed before design by reviewers who had only the
specification and the plan. They worked cases by hand against the kit's model
cards and Liberty files and simulated nothing. A second reading of the plan
later added three cases (R1 to R3 below), and the first chip-to-chip mismatch
run a fourth (R4). Population runs of the first drawn design added a fifth
(R5), the review of the temperature-flat reference added findings 11,
12 and 16, sampling the window's spread at every corner a sixth (R6), and
the review of power-down and trim findings 13 to 15, and the review of the
self-test while converting and of supply steps findings 17 to 20, and
simulations of RDY against the branches finding 21.
Every finding is listed with the failing case, its severity, what we did
about it, and the bench or run that covers it. Rows named here are rows of
``signoff/alcbiastree.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Observe mode, TP at 0.9 V. An uncascoded weak-inversion replica at
       0.9 V against its diode at 0.4 V reads 4 to 5% high (the nfet's
       pdiblc2 floor), and the window thresholds move by as much.
     - serious
     - Local diode and replica are self-cascoded (upper device 4 times wider,
       gates on IN). The window's RR diode and sinks are self-cascoded units.
     - testpin bench at every corner (testpin_copy); top at every corner
       (function)
   * - 2
     - Thresholds at 0.75 and 1.25 of RR with +-3% left almost no margin for
       a branch held at 70% or 130%, and faults held at 60% and 160% could not
       show it.
     - serious
     - Thresholds at 6/7 and 8/7 of RR (7-unit diode, 6- and 8-unit sinks).
       The fault benches hold branch 2 near 69% and 131% with ratio devices
       that track the corner, and measure the level in the same run.
     - selftest_low, selftest_low_hold, selftest_high, selftest_high_hold at
       every corner; window bench rows window_low_threshold and
       window_high_threshold at every corner, window_low_spread and
       window_high_spread under mismatch
   * - 3
     - ngspice drops res_xhigh_po's temperature coefficient, so at ff_hot the
       silicon branch can sit near 380 nA while the simulation shows about
       336 nA.
     - serious
     - The degeneration is Rx of res_xhigh_po in series with Rc = 2.68 Rx of
       res_generic_po, flat in silicon (findings 11 and 12), so the branch is
       centred at 250 nA at tt. The model bench puts the kit's tc1 and tc2
       back on Rx alone and prints the silicon estimate, whose figures are in
       the datasheet.
     - startup bench (branch_current, branch_accuracy); model bench, project
       rows silicon_min and silicon_max at every corner
   * - 4
     - VDD ramps with start already high. With start as the only reset the
       flops keep power-up values and can leave pass bits set.
     - serious
     - The sequencer is reset while RDY from alc_startup is low, and a run
       starts only on a synchronised rising edge of start that follows a low.
     - top_start_high bench, row start_high_no_pass at every corner; logic
       bench (row logic_bench): power-up with start high in the
       self-checking testbench, and the Icarus reset test
   * - 5
     - TPEN and CMPEN overlap for a few ns at each handover between the msel
       decoder and the sequencer.
     - minor
     - Decoder gated by the synchronised start; each handover leaves one
       cycle with every switch open; every output comes from a flop.
     - logic_cosim bench, row switch_overlap at every corner (0 ns); logic
       bench (row logic_bench), which checks the open cycle at every
       handover and every msel code
   * - 6
     - A free-running clock on about 30 flops costs about 80 nA, which a
       d_cosim run cannot show.
     - minor
     - The sequencer's clock goes through a dlclkp cell while no run is
       active. The reset, start and msel-code synchronisers stay clocked,
       so the routed logic draws 24.3 nA at idle (flow bench of the CI run
       of b97587b, Liberty at the typical corner on the routed layout),
       above the plan's 6 nA but inside the supply budget.
     - flow bench (idle_supply_na, in the datasheet); logic bench and top
       bench with the gate in the RTL
   * - 7
     - Five open branch switches leak 1 to 3 nA into TP at ff_hot.
     - minor
     - Branch switch nfets at L 0.5 um, SEL6 and TPEN pfets at L 0.25 um.
     - testpin at ff_hot; mux bench, row mux_leakage at every corner
       (0.05 nA at ff_hot)
   * - 8
     - RR into TP at ss_cold, msel 6: the nfet halves of SEL6 and TPEN are
       off, so the pfets need more headroom than planned.
     - minor
     - Those pfets are W 6 um, L 0.25 um (about 80 mV at ss_cold in the mux
       deck); the RR switch in the fan-out is a transmission gate.
     - testpin bench prints rr_na at every corner; mux bench, row
       mux_rr_drop (72 mV at ss_cold against 0.45 V)
   * - 9
     - Switching RR at its gates lifts PB and cuts every branch for several
       us.
     - minor
     - RR keeps its gates on PB and is switched at its cascode drain.
     - top bench, row background_dip (largest 2 us average deviation of any
       branch and of the OTA tail copy during a run); RR is now one
       always-on unit (finding 18)
   * - 10
     - Budget lines: reference current is m UT ln K / R, comparator capture
       time, CI time.
     - minor
     - R found by simulation (Rx two 23.15 um segments of 0.35 um
       res_xhigh_po, Rc eighty 64.52 um segments of 0.33 um
       res_generic_po); the sequencer samples 50 and 60 us after a slot's
       switch closes.
     - startup bench (branch_accuracy)
   * - R1
     - Mismatch of the receiver pair and the window mirrors was in no budget
       or bench, so fault-free chips could fail a pass bit and test-pin
       copies could miss 3%.
     - serious
     - Receiver lower devices 256 um2 each (four stacks of two W 2 um
       L 16 um fingers), after 64 um2 proved too small once drawn (doc/failures
       note); window units sized for about 1% sigma of each trip ratio.
     - window_low_spread, window_high_spread, testpin_copy_spread and
       selftest_yield (30 fixed-seed samples each)
   * - R2
     - Branch and gm rows pass on a resistor without its temperature
       coefficient.
     - serious
     - The gm bench applies the kit's tc1 and tc2 by hand to Rx, read from
       the voltage across it in the same run, and reports the corrected
       change (the plain one is printed beside it). The model bench does the
       same for the branch current.
     - gm bench (diode_gm_tempco, stretch); model bench, rows silicon_min
       and silicon_max
   * - R3
     - An OTA that copies IN with a plain nfet gets 12 to 25% too much.
     - serious
     - The consumer's tail must copy the receiver's own structure (four
       stacks of two W 2 um L 16 um fingers under two W 8 um L 1 um fingers).
       The top bench loads IN0 with such a tail.
     - top bench, row ota_tail_copy at every corner
   * - R4
     - Chip-to-chip spread of the untrimmed branch. 300 fixed seeds of the
       mismatch bench at tt on the first circuit's schematic gave branch 0
       from 214 to 280 nA (sigma 5.1%),
       so about half of the parts would leave the 237.5 to 262.5 nA band.
       Every branch copies one W 1 um L 8 um PB diode, which gave 4.3% alone.
     - serious
     - PB diode and mirror leg built from sixteen fan-out units each (four
       strings of four), fan-out units W 2 um L 16 um, pair units 72 um2,
       resistor re-centred for 245.9 nA at tt (doc/failures note).
     - mismatch bench, project row branch_spread (sigma over mean of branch 0
       over 30 fixed seeds at tt, at most 1.6%)
   * - R5
     - Silicon population at ff_hot. 300 fixed seeds of the mismatch bench
       at ff_hot gave branch 0 from 320.5 to 344.5 nA, and with the silicon
       correction of that corner 16 of them lay above 380 nA (mean plus
       3 sigma 386 nA), while the corner figure passed. The same coefficient
       held the tt centre at 245.9 nA, and the lowest of 300 seeds at tt was
       231.5 nA.
     - serious
     - Degeneration made flat in temperature (findings 11 and 12), the tt
       centre moved to 250 nA, and two population rows judge every sample.
     - mismatch bench, rows silicon_population (30 fixed seeds at tt,
       ss_cold and ff_hot, every one inside 160 to 380 nA after the
       correction) and accuracy_population (30 fixed seeds at tt, every one
       inside 237.5 to 262.5 nA)
   * - R6
     - Window spread at ss_cold. The spread rows were judged at tt only. 30
       fixed seeds on the schematic at ss_cold gave a sigma of 0.0088 for the
       low trip ratio and 0.0116 for the high one, over the bars of 0.0086
       and 0.0114, because the mirrors run deepest in weak inversion there.
     - serious
     - The pfet diode and copies of the observed current widened from 4/20
       to 8/20 fingers, three each (doc/failures note), and both spread rows
       sampled at every corner.
     - window bench, rows window_low_spread and window_high_spread (30 fixed
       seeds at tt, ss_cold and ff_hot)
   * - 11
     - The resistor ratio cancelled only part of res_xhigh_po's coefficient,
       because the plan took tc1 as -1.47e-3 per K where the kit's
       expression gives -2.47e-3 per K at 2000 ohm/sq.
     - serious
     - The ratio of the second resistor to Rx is set from the full tc1 of
       both parts (Rc = 2.68 Rx with res_generic_po), which leaves a bow of
       about 0.2% over 0 to 70 C from the tc2 terms.
     - gm bench, rows resistance_flatness (at most 1%) and diode_gm_tempco
       (stretch), both with the correction on Rx alone; silicon curve of the
       datasheet from the startup bench's silicon_na
   * - 12
     - res_iso_pw spreads +-27% against res_xhigh_po's +-15%, so the ff_hot
       population would come back near 380 nA.
     - serious
     - The second resistor is res_generic_po (48.2 ohm/sq, +15%/-13% at the
       res corners). The plan's res_generic_pd was dropped because its well
       junction stalls ngspice (doc/failures note); res_iso_pw has the same
       junction model.
     - mismatch bench, row silicon_population at every corner
   * - 13
     - Four trim bits cannot reach 250 nA at the slow and fast corners
       (about 214 and 300 nA at 27 C, plus 4% of chip-to-chip spread,
       against a range of -12% to +10.5%).
     - serious
     - TRIM[4:0], code 16 untrimmed, steps of about 1.5% of the branch from
       0.77 to 1.22 of the untrimmed current. Instead of bypassed
       degeneration segments, whose steps would grow with the square of
       the current, 31 equal units copy the reference's wide side and are
       steered into or away from PB. The resistor carries the loop's current
       whatever the code, so its temperature flatness does not depend on the
       code (by construction; resistance_flatness is simulated at code 16
       only). The drawn core gives 196.3 nA at
       ss_cold and 27 C, lower than the plan's 214 nA, and with steps held
       to 1.3 of nominal the 15 codes above 16 cannot reach 250 nA from the
       slowest parts. Three further trims (a larger step, two convex
       trims) were tried and recorded; trim_error stays open at ss_cold
       with its best figure.
     - trim bench (30 seeds at tt, ss_cold and ff_hot, 27 C), rows
       trim_error, trim_step_min and trim_step_max; the model bench's trim
       fit and its check at codes 5 and 27; failure note on the trim range
       at the slow corner
   * - 14
     - Power-down with the detector node DET held at VSS turns the
       injector fully on: with SU free the reference latches (961 nA a
       branch at ff_hot), and with SU clamped microamps flow into the clamp.
     - serious
     - A pfet in series with the injector's source opens in power-down and
       closes at release while DET is still low, so the release is a fresh
       start-up. PB and PC are held at VDD, SU and DET at VSS, all by W 0.42
       L 1 devices with PD inverted inside the core. Once the trim split
       the loop's diode PL from PB, the release overshot to 112.8% at
       ff_hot; an nfet ties PL to PB and a second stops the injector, both
       until DETB falls (failure note on the release overshoot).
     - powerdown bench at every corner, rows pd_supply, pd_branch, pd_release
       and pd_release_peak; planted fault pd_det_not_discharged (DET left
       undischarged, caught by pd_release); pd_selftest bench, rows
       pd_during_selftest and pd_selftest_rerun
   * - 15
     - Parts that stay powered in power-down: the RDY driver's W 1 L 0.15
       pfet holds the supply off and leaks about 3 nA at ff_hot, and the
       sequencer's flops in reset leak about 100 to 190 nA at ff and 70 C by
       the Liberty files.
     - serious
     - The RDY driver's pfet is lengthened to L 1. pd_supply holds the
       analog transistors alone to 5 nA. The sequencer's leakage is stated
       apart in the datasheet, from the flow's power report at the kit's
       two fast Liberty corners and interpolated to 70 C.
     - powerdown bench, row pd_supply at every corner; flow bench's
       down_leakage figures
   * - 16
     - CI time. top and testpin took 4109 and 3886 CPU-s of a 1343 s spec
       check, and the next steps add benches.
     - minor
     - The 30 mismatch samples of selftest_yield and testpin_copy_spread
       run on short benches of their own (selftest_yield to 0.9 ms with a
       1 us step limit, testpin_copy to 420 us with its window after TP has
       settled), so top and testpin run only at the three corners. Both
       save only the vectors they read and factor with KLU. In the CI run
       of 6707765 the four benches' runs took 4435 s together (run files'
       times), against 7995 CPU-s of top and testpin before. Every
       simulation integrates with gear.
     - CI wall time, given in the README (1914 s for the CI run of 059e28b,
       over the 30 minutes aimed at, after the mux's holds and the
       supply-step bench; 1488 s for 640edf7 with the power-down and trim
       benches; 1267 s for 27b80af before them)
   * - 17
     - A 360 mV supply step with 1 us edges at ff_hot reaches every unit's
       VSG through PB's capacitance to nets other than VDD (the self-cascode
       drains, the trim's units and PB's wiring); a MIM alone would need
       about 24 pF and slow the start-up past its limit.
     - serious
     - Not fixed yet. On the extracted core PB has about 6.0 pF, 0.32 pF of
       it to other nets. A cascode under PB (attempt B) took the 50 mV step
       to 0.60 to 0.93% and the full step to 4.2 to 6.3%, but missed
       pd_release_peak and trim_step_max at ff_hot and was not landed.
       Both rows are open.
     - supply_step bench, rows supply_step_small and supply_step_full at
       every corner (open), startup_fast, brownout_recovery and
       brownout_peak; doc/failures/supply_step_pb_capacitance.rst and
       supply_step_attempt_b.rst
   * - 18
     - Switching a five-unit RR at the start and end of a run moves every
       branch by 6.7% in 2 us averages, and no ramp fits in 64 cycles.
     - serious
     - RR is one fan-out unit that runs all the time into the window's own
       diode, and the window divides the observed current by five in its
       pfet mirror. The delivered branches now stay within 0.06% in 2 us
       averages during a run.
     - top bench, row background_dip (open for the tail copy, see row 19);
       idle_after_run; rr_spread in the mismatch bench; the window's
       threshold and spread rows; selftest rows at every corner
   * - 19
     - Closing SEL0 with CMPEN drags RET0, and a replica line that jumps
       from VSS to the bus kicks its consumer's tail.
     - minor
     - The mux holds every unselected line at the bus level on an RC ramp
       started by HEN, and CMP waits on the hold bus during the warm-up.
       The step at a select is now at most 16 mV. The replica's own
       turn-on charge, about 80 fC, still moves the OTA tail copy by about
       5% in a 2 us average, which two attempts did not cure.
     - mux bench, rows mux_hold_step, mux_hold_settle and mux_hold_idle;
       top bench, row background_dip (open);
       doc/failures/mux_hold_replica_turn_on.rst and
       background_dip_attempt_b.rst
   * - 20
     - The clock gate freezes a ramp counted by the sequencer, so the holds
       would stay on in idle after some ways a run ends.
     - minor
     - The holds' ramps are timed in analog, so HEN falling ends them
       without the clock.
     - logic bench cases for each way a run ends (DONE with start high,
       start falling in the warm-up and the slots, OBSERVE after LEAVE with
       msel 7, power-down mid-run); row idle_after_run at tt
   * - 21
     - RDY rises before the branches settle, and at once after a dip to
       0 V, yet the pin, mode and trim texts called it readiness.
     - minor
     - The texts give the start-up time as the wait.
     - row startup_time
