Mismatch bench read the branches before they had settled
=========================================================

The mismatch bench averaged branches 0 and 5 from 180 to 200 us after a
10 us supply ramp. Once the population rows put it at ss_cold and ff_hot
too, we ran it for 1 ms and looked at branch 0. At ss_cold it read
179.6 nA in the window and was still rising at 1 ms (184.2 nA), while the
operating point gives 185.1 nA, so the window read 3% low. At tt and ff_hot
the window was within 0.7% of the operating point, and the branches crept
towards it over milliseconds.

We first kept the transient and added an operating point after it, with no
.nodeset, because ngspice loads nodesets as the initial node voltages of a
uic transient (start-up at ss_cold then read 30% low at 200 us). From the
zero start, plain Newton drove res_xhigh_po's expression out of range in 2
of 30 samples at ff_hot, and ngspice printed an error that voids the run.
Going straight to gmin stepping (`.option noopiter`) removed those errors,
but one sample at tt then converged to a state with a node at -0.68 V.

Fix: the bench runs the operating point alone, started from the running
state with the same .nodeset as the gm bench, and fails the run when a
probed node lies outside the rails or either branch is below 25 nA (the
zero-current state). All 90 samples at tt, ss_cold and ff_hot then gave
values (`signoff sim signoff/alcbiastree.toml mismatch --corner
tt,ss_cold,ff_hot --schematic -j 3`, schematic core). The start-up of each
mismatch sample is no longer simulated, and start-up stays with the
start-up bench at nominal.
