p+ diffusion resistor stalled the transient and lost current
==============================================================

The plan's second resistor was res_generic_pd in the VDD nwell. With eight
segments of it in the degeneration, the startup bench at tt ran for more than
ten minutes without finishing 100 us, where the same deck with plain resistors
of the same value ran 1.5 ms in 12 s. An operating point of one segment fed
with 100 nA showed a 4% error against the value that ngspice itself reports
for the resistor, and the error changed with the solver (KLU gave another
value) and with nothing physical.

We traced it to the kit's well junction inside the resistor's subcircuit. Its
diode model carries a series resistance of 9e-10 ohm, which ngspice divides by
the instance area (17.6 for one segment) and puts in series as an internal
node. That conductance of about 2e10 S sits beside conductances of 1e-6 S in
the same matrix, so the solution at the resistor's ends is noise of the matrix
and the time step collapses. A copy of the same diode with rs = 0 carried its
current through its own terminals, which the kit's card did not. res_iso_pw
carries the same construct (pwell to deep nwell diode with 9e-10 ohm) and
spreads +-27%.

Fix: the second resistor is res_generic_po, the kit's n+ poly resistor, which
has no well: 48.2 ohm/sq +15%/-13% at the res corners, tc1 8.9e-4 per K, which
ngspice keeps, and no junction. The cancelling ratio is then Rc = 2.68 Rx, and
Rc is about 900 kohm of minimum-width poly. It has no well junction at the
degeneration node, so the start-up and loop-pole hazards of the pdiff resistor
do not arise.
