Start-up detector stalled ngspice at the slow corner
====================================================

The startup bench at ss_cold stopped at the first time point ("timestep too
small, initial timepoint") while tt and ff_hot ran. Removing devices one at a
time in a hand copy of the run showed that the detector's pull-down nfet alone
did it, at W = 0.42 um and L = 20 um. W = 0.5 um, or L = 16 um or 19 um, ran
cleanly, so we read it as a fault of that one bin of the kit's ss model at zero
bias, not of the circuit.

Fix: the pull-down is W = 0.42 um, L = 16 um, with a note beside it.
