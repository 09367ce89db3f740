Start-up injector latched on at ff_hot
======================================

In the first cut the run detector compared a PB copy (pull-up) with an SU copy
(pull-down). At ff_hot the startup bench settled with every branch at 961 nA.
The injector feeds SU, so while it was on the SU copy pulled harder than the
PB copy, DET stayed low and the injector stayed on: a second stable state.

Fix: the pull-down is now an off nfet that only leaks. DET is held low at
power-up by its 0.2 pF capacitor, and once the reference runs the PB copy pulls
it to VDD, so the detector draws no static current either. Branches at ff_hot
came back to 343 nA in the next startup run.
