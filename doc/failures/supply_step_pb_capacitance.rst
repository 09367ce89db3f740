Supply steps reach every branch through PB
==========================================

The supply-step bench (`benches/supply_step.sp`) steps the supply by 50 mV
and from 1.62 V to 1.98 V and back, with 1 us edges, and takes each
branch's largest deviation from the value it settles at after the step. On
the extracted core with the always-on RR unit, `signoff sim
signoff/alcbiastree.toml supply_step --corner tt,ss_cold,ff_hot -j 2
--samples 0` gave these figures, against limits of 1% and 5%:

========  ==============  =============
Corner    step_small_pct  step_full_pct
========  ==============  =============
tt        3.33            25.5
ss_cold   4.14            31.3
ff_hot    2.60            20.0
========  ==============  =============

The bench counts the branch's level before the step against the level it
settles at afterwards, from the step's first edge, which is why these
figures are higher than the 10.4 to 17.8% of the earlier top-bench runs.

Cause
-----

PB is a diode node with a time constant of about 8 us, so an edge of 1 us
divides across PB's capacitance to VDD and its capacitance to nets that do
not follow VDD. An AC run on the extracted core at tt (1 V on the supply,
1 MHz, with and without an ideal 10 pF from PB to VDD) puts PB's total at
about 6.0 pF, of which 0.32 pF goes to other nets, so 5.4% of a fast step
lands on every unit's VSG. The fan-out gates in weak inversion give far
less than the 10 pF once assumed. In `build/extracted/alc_core.spice` PB's
wiring alone has 0.30 pF to VDD and 0.13 pF to other nets.

Taking parts away one at a time in scratch copies of the extracted netlist
(tt, 100 kHz, where 5.1% reaches VSG) showed where the 0.32 pF sits:

- trim bit 4, on at code 16: its 16 unit drains hang on PB through the
  closed switch, about 1.4 points with their wiring;
- PB's wiring to SU, VSS and the other nfet-side nets, about 0.7 points;
- the four self-cascode drains on PB (XN2UB, XN2UD, XN2UE, XN2UG), about 0.6
  points of junction, and their overlap to SU;
- the run detector's weak copy XP1, whose drain DET lags VDD, under
  0.1 point.

SU moves by about 3.5% of the step and PL lags VDD by about 3.7%, but 20 pF
more on SU or 10 pF more on PL left PB's share unchanged.

What we tried
-------------

All in scratch copies of the extracted core, with ideal parts where noted:

- The nine self-cascode devices at W 8, L 0.5: 18.6% at tt, with the line
  change at tt up to 2.1%. At W 16, L 1: 21.9%, line change 1.05%.
- An ideal 5 pF from PB to VDD: 14.0% at tt. An ideal 12 pF: start-up at
  ss_cold 480 us against 163 us. A four or sixteen times wider injector
  gave 462 and 510 us, since most of the time is the loop's own slow
  growth after DET rises, not the injection.
- An nfet cascode (W 4, L 0.5) from PB down to a new node that carries the
  self-cascode drains and the trim switches, its gate on a bias from a pfet
  on PL into an nfet diode: 9.9, 8.4 and 6.9% for the full step and 1.40,
  1.18 and 0.96% for the small one at ss_cold, tt and ff_hot, with the
  branch 1.7 to 3% low. The cascode's source sits only 0.15 V above the
  self-cascode's source at ss_cold. The same cascode with PB's wiring to
  other nets taken out as well and an ideal 4 pF from PB to VDD gave 4.5%
  and 0.65% at ss_cold.
- The cascode with its gate straight on SU, as an nfet_01v8_lvt, cut the
  full step to 6.2% at ss_cold but starved the self-cascode devices, and
  the branch fell to 77 nA.

Fix
---

In this round we moved PB's channel track to the top of the channel, away
from SU. This took PB's wiring to SU from 23.4 fF to 15.4 fF and the full
step at ss_cold from 32.3% to 31.3%, so it is no fix.

Both rows stay open. They need the cascode and its bias drawn into the
reference and the trim. The nfet side of PB's wiring then belongs to the
cascode's source, and a MIM of about 4 to 6 pF from PB to VDD (metal4
bottom plate on VDD, so that NR's metal4 line to the trim can stay) goes
over the fan-out. Start-up at ss_cold must come back under 300 us, since
each pF on PB costs about 26 us there with today's start-up. The bias must
also fit the idle budget: by its W/L against a unit's, a pfet on PL of
W 0.42, L 4 carries about 40 nA.
The operating point of the core with the cascode converged at ss_cold
only from a nodeset of every node, so the benches that start from an
operating point need that too.
