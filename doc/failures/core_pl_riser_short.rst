Core with power-down and trim: PL shorted to VSS
================================================

The power-down holds and the trim were drawn on two branches of the core at
the same time. Once both were merged, LVS of alc_core
(`signoff run signoff/alc_core.toml`) found 99 nets in the layout against
100 in the schematic: the reference's loop diode PL had joined VSS, with its
24 pfet gates and its two diode drains.

Cause: the trim brings PL up from the self-cascode row on a metal2 riser at
x = 131.2 um, through the row of power-down holds to the channel. The SU
hold's nfet, placed at x = 133 um on the other branch, ties its source down
to the VSS rail on metal2 at the same x, so the two lines overlapped over
the whole height of the hold row.

Fix: the third column of holds (the PC and SU holds) moved to x = 134.5 um,
right of the riser. The core then passed DRC in both decks, LVS, the lef
check and its own row in the same run.
