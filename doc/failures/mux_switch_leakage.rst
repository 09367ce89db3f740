Observation mux leaked into the bus at ff_hot
=============================================

The first mux had SEL6's pfet at W 4 um, L 0.15 um. At ff_hot the idle RR line
sits at VDD, and that open switch leaked about 11 nA into the bus, which is 4%
of a branch in observe mode. The kit's L = 0.15 um pfet leaks about 2.7 nA per
um with its gate at its source, against roughly 300 times less at L = 0.18 um.

Fix: the SEL6 and TPEN pfets are W 6 um, L 0.25 um. The mux deck then read
0.04 nA of leakage at ff_hot, for about 80 mV more drop of RR into TP at
ss_cold. The branch switches' nfets are L 0.5 um and W 5 um, which also brought
the branch drop at ss_cold from about 100 mV to 30 mV.
