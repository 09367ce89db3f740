Hold ramp and the replica's turn-on charge
==========================================

The first holds follow one RC ramp (about 37 us rising, 54 us falling) less a
follower's VGS. They meet what they were built for: on the extracted mux,
`signoff sim signoff/alcbiastree.toml mux --corner tt,ss_cold,ff_hot
--samples 0` reads a held line within 10 mV of its level 66 to 73 us after
HEN rises, a step of at most 16 mV at the replica's drain when its SEL
closes (2 us averages), 0.08 to 0.26 nA of mux supply in idle after the
ramp-down, and 0.91 to 1.72 uA during a slot with five lines held.

They do not meet the background row. The bench's consumer tails on lines 0
and 1 move by 4.8 to 5.1% in a 2 us average at the three corners, and both
tails move alike, although line 0 is selected and line 1 only held. The
deviation comes where the hold current rises from nothing to the replicas'
250 nA, while RET is still under 0.1 V. At tt the tail reads +4.9% at 288 us,
8 us after HEN rises, and -1.6% near the end of the slower fall.

The whole circuit shows the same. In a scratch checkout of the sequencer's
branch at commit 8a01efa (these holds, the core's 50 nA RR and the eight-cycle
warm-up), `signoff sim signoff/alcbiastree.toml top --corner CORNER
--samples 0` set all six pass bits in 59.5 cycles at tt, ss_cold and ff_hot,
and every delivered branch stayed within 0.06% in 2 us averages, but
background_dip read 4.98%, 4.81% and 5.13% from the OTA tail copy alone.

The cause is the replica itself. Its lower devices, four stacks of two
W 2 um L 16 um fingers with their gates on IN, hold an inversion layer at
both ends while their drain sits at VSS, and lose the drain end of it once
they carry current. The charge that IN gives up or takes back is about
I L^2 / (2 mu UT) in weak inversion, 80 fC for a 250 nA replica by the
integral of the tail deviation over the rise at tt, and it does not depend on
the branch current in relative terms. The plan counted only the 27 fF from
RET to IN (about 24 fC over the whole swing). The nfet gate capacitor on RAMP
is at its smallest just where the followers start to conduct, so the ramp
crosses the replicas' turn-on in about 8 us.

A 2 us average stays under 0.5% only if each replica's current rises
linearly over at least 65 us (80 fC against 1.25 nA), on top of the 20 us or
more that the rest of the RET swing needs. No shape of one RC ramp does that
inside an eight-cycle warm-up, and twelve cycles leave little margin. Open
options, not yet tried: a ramp whose hold current rises linearly in time
(a Miller capacitor from a node that falls with the bank's current), a
longer warm-up, or a replica that keeps part of its inversion charge in idle,
which is a receiver change.
