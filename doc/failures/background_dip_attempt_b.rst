Background dip, attempt B: a Miller integrator on the hold ramp
===============================================================

The replica on each RET line takes about 80 fC from IN as its current rises
from nothing to 250 nA, and the OTA tail copy reads that charge over the
consumer's 250 nA. A 2 us average stays under 0.5% only while the replica's
current rises by at most 3.9 nA/us, so a linear rise needs at least 64 us.
Attempt A's followers on one RC ramp cross the turn-on in about 8 us (the
note "Hold ramp and the replica's turn-on charge").

We tried to make the followers' current rise linearly in time. A master nfet
with its gate on RAMP and its source at VSS drives a node MILLER through a
kit resistor from VDD, and a capacitor from MILLER back to RAMP closes the
loop. Once the master conducts, the string's current into RAMP flows through
that capacitor, so RAMP stays nearly still while MILLER falls at a constant
rate and the master's current, the resistor's drop over its value, rises
linearly. The followers share RAMP with the master and copy its current. A
pfet from HEN with its gate on MILLER ends the plateau: once MILLER is low it
connects RAMP to HEN through a second resistor, so RAMP rises to VDD and the
held lines climb to the bus. When HEN falls, the string discharges RAMP and
the master's current falls, MILLER rises and the same loop should hold the
fall linear.

The design stays attempt A's. After merging the sequencer's branch into this
one, `signoff sim signoff/alcbiastree.toml top --corner tt,ss_cold,ff_hot
-j 2 --samples 0` on the extracted cells still reads background_dip_pct
4.98%, 4.81% and 5.13% at tt, ss_cold and ff_hot, and idle_after_run_na
191.96 nA at tt. Attempt B was simulated from the mux schematic only and is
not committed, since the mux is drawn and its benches run from the extracted
layout.

Circuit tried
-------------

Attempt A's HOLD BUS and LINE HOLDS were kept, and its HOLD RAMP section
replaced. The sizes are those of the second run, B2. B1 had no discharge
path, two ramp capacitors, a master of W 2 um and a 6.0 Mohm kick resistor.

.. list-table::
   :header-rows: 1

   * - Device
     - Between
     - Size
   * - String
     - HEN to RAMP
     - res_xhigh_po, w 0.35 um, l 1250 um (7.2 Mohm), no bypass
   * - Ramp capacitor
     - RAMP to VSS
     - six nfet gates of W 15 um L 20 um (15 pF)
   * - Discharge
     - RAMP to VSS while HEN is low
     - res_xhigh_po l 350 um (2.0 Mohm) over an nfet W 0.42 um L 1 um on hen_n
   * - Master
     - MILLER to VSS, gate on RAMP
     - nfet W 1 um L 0.5 um, an eighth of a follower
   * - Load
     - VDD to MILLER
     - res_xhigh_po l 1400 um (8.0 Mohm)
   * - Miller capacitor
     - gate on MILLER, channel on RAMP
     - nine nfet gates of W 15 um L 20 um (22.5 pF)
   * - Kick
     - HEN to RAMP, gate on MILLER
     - pfet W 1 um L 1 um over res_xhigh_po l 350 um (2.0 Mohm)

Figures
-------

Every figure comes from a scratch copy of signoff/alcbiastree.toml (not
committed) in which alc_mux has no layout or lef key, with

.. code-block:: sh

   signoff sim scratch.toml mux --corner tt --samples 0

at tt only, and from a copy of the mux bench, run the same way, that also
writes RAMP, MILLER, the replicas' drains and the consumer tails. In this bench HEN rises at 280 us, SEL0 closes 80 us later, line
1 stays held until 160 us after HEN, and HEN falls at 520 us.

.. list-table::
   :header-rows: 1

   * - Run
     - tail_dip_pct (%)
     - Plateau (%)
     - Start (%)
     - End of the rise (%)
     - Fall (%)
     - hold_idle_na (nA)
   * - A, schematic
     - 5.02
     - none
     - 4.9
     - none
     - -1.6
     - 0.09
   * - B1
     - 7.08
     - 0.04
     - 1.85
     - 1.77 (line 1, kick)
     - -2.17
     - 176
   * - B2
     - 6.54
     - 0.03
     - 0.96
     - no kick by 240 us
     - -1.35
     - 46.9

For A, the start and fall columns are attempt A's figures from the extracted
mux at tt. The plateau itself works. While the loop holds RAMP, both tails
stay within 0.04% in every 2 us average. B1 and B2 still miss for four
reasons, each seen in the saved waveforms.

- The master's current is never below the string's current during the
  plateau, since that current reaches MILLER only through the master. With
  the master an eighth of a follower, 170 nA in the master lets each
  follower carry far more than its replica's 250 nA at the plateau's start in
  B2, and the replicas reach about 85% of their current in the first 12 to
  36 us, before the loop takes over. A master much wider than a follower avoids this, but then its current
  at the end of the plateau grows to tens of microamps.

- RAMP's first rise lifts MILLER above VDD through the Miller capacitor
  (1.83 V in B2), and the load resistor brings it back only with
  8.0 Mohm times 22.5 pF, 180 us. The same time constant leaves MILLER at
  1.40 V and RAMP at 85 mV when HEN rises, 270 us after power-up, and it is
  why hold_idle_na reads 47 to 176 nA 240 us after the run.

- A follower's source is RET, which sits 50 to 120 mV above VSS while its
  replica approaches full current, so a linear master current does not give
  a linear replica current. In B2 the replicas were still at 92% to 95%
  (RET at 67 to 77 mV) when the plateau should have ended, and SEL0 closed on
  RET0 at 67 mV. That step of 0.73 V is the 6.54% at 80 us, and
  ret_step_mv read 728 and 685.

- The Miller capacitor is an nfet gate on MILLER with its channel on RAMP, so
  it only works while MILLER is a threshold above RAMP. At the start of the
  ramp-down MILLER is near VSS, since the master is in triode, and the
  replicas' current falls before the capacitor inverts (-1.35% in B2).

Time budget
-----------

A linear rise of the replicas' current over 70 us keeps the charge from IN
near 0.45%. The RET swing to the bus then moves about 0.8 V through 27 fF,
22 fC, which needs another 18 us at 1.25 nA even at a constant rate. With
the few microseconds that RAMP needs to reach the turn-on, a perfect shape
settles about 95 us after HEN rises. Twelve warm-up cycles give 120 us and
keep the run at 63.5 cycles, half a cycle inside the 64-cycle row, and eleven
give 110 us. An RC rise for the swing, as in B, cannot meet the RET rate at
its start and still settle within 10 mV in that time (about 2.4 time
constants of at least 30 us), so the swing also needs a constant-rate drive.

Open options
------------

- Take the linear quantity from MILLER's voltage rather than the master's
  current. MILLER falls at the string's current over the Miller capacitor,
  whatever the master carries, and a pfet with its gate on MILLER and a kit
  resistor in its source turns that into a current that rises linearly from
  zero, free of the string's offset.
- A pfet per line between the hold switch and the follower, mirrored from a
  master pfet hung on the same bus and fed with that current, so that a
  line's current is the master's whatever RET is. The follower, on a second
  ramp, then only carries the swing to the bus after its replica has full
  current, and that swing needs a constant rate of its own.
- A linear Miller capacitor (MIM, about 11000 um2 for 22.5 pF) and a clamp
  that keeps MILLER at VDD in idle and after power-up.
- A warm-up of more than twelve cycles, or a replica that keeps part of its
  inversion charge in idle. Both lie outside the present specification and
  the receiver as drawn.
