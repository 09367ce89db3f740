Trim range at the slow corner
=============================

The 5-bit trim misses trim_error at ss_cold, as Production trim (section
"Where it falls short") reports for the extracted core. On the schematic the
unchanged trim gives 189.7 to 198.9 nA at code 16 and 232.3 to 244.6 nA at
code 31 at ss_cold, so every measured part stays 2.1 to 7.1% short of
250 nA. None of three changes to the trim met all three trim rows at every
corner, so the design is left as it was.

We tried three changes to the trim on the schematic, each recorded in a note
of its own: attempt A, a larger linear step (a fourth copy device on NY);
attempt B, a convex trim with a quarter-unit sub-unit on each unit of bits
0 to 3 while TRIM4 is high; and attempt C, the same with e = 1/8. The
unchanged trim's figures below come from the same scratch run as theirs,
a copy of signoff/alcbiastree.toml (not committed) in which alc_core has no
layout or lef key, with

.. code-block:: sh

   signoff sim scratch.toml trim --corner tt,ss_cold,ff_hot -j 2

over the 30 fixed seeds at 27 C.

.. list-table::
   :header-rows: 1

   * - Trim
     - Corner
     - trim_error (%)
     - trim_step_min
     - trim_step_max
     - Code 16 (nA)
   * - unchanged
     - tt
     - 0.002 to 0.68
     - 0.796 to 0.931
     - 1.037 to 1.165
     - 240.1 to 251.6
   * - unchanged
     - ss_cold
     - 2.14 to 7.08, 28 of 28 miss
     - 0.770 to 0.909
     - 1.041 to 1.143
     - 189.7 to 198.9
   * - unchanged
     - ff_hot
     - 0.011 to 0.86
     - 0.796 to 0.930
     - 1.028 to 1.166
     - 301.6 to 315.7

A raised every step, so it failed both ways. B reached 250 nA from every
slow part, but every part had a step above 1.3. C held the upper steps to a
mean of about 1.18, and every ss_cold part under 195.4 nA at code 16 then
missed trim_error.

Cause
-----

The step rows bound the reach of any 5-bit trim that leaves code 16
untrimmed, linear or not. Every step is at most 1.3 times 1.5%, or 1.95%,
of the part's code-16 branch, so code 31 lies at most 15 times that, 29.25%,
above code 16. A slow part trims to within 1% only if code 31 reaches
247.5 nA, so its code-16 branch must be at least 247.5 / 1.2925 = 191.5 nA.
Two parts of the unchanged schematic at ss_cold (189.7 and 190.8 nA) are
below that bound. The slowest extracted part (192.6 nA before the
start-up's loop tie was added) was 0.6% above it, and reaching it needs 15
upper steps that average 1.267 of nominal with none above 1.3, that is,
steps within 2.6% of each other. With the loop tie the two added devices
change every sample's draw, and the slowest extracted part at ss_cold is
191.54 nA, on the bound: its 15 upper steps would all have to sit within
0.2% of 1.3 of nominal.

The measured steps are much less even than that:

- Within a part the steps grow with the code, from the units' drain-induced
  barrier lowering that Production trim (section "Choices and their
  reasons") describes. Averaged over the seeds, the unchanged trim grows by
  10 to 16% from the first step to the last, and B by 7 to 10% across its
  upper half (1.27 at 16 to 17 and 1.37 at 29 to 30 at ss_cold).
- Across parts the carries spread, with a sigma of 5.5% of a step at 23 to
  24 and 8.8% at 15 to 16 in the unchanged trim.

In B and C a part's largest step is 1.03 to 1.11 times the mean of its upper
steps. With step_max held, that mean can be at most about 1.18, code 31 then
reaches about 1.265 times code 16, and every ss_cold part under about
195.5 nA misses trim_error, as half of them did in C.

The fast corner does not conflict. The fastest part (315.7 nA) needs code 0
at most 252.5 nA, a mean lower step of at least 0.83 of nominal, and a step
near 250 nA of at most 5 nA, which is 1.06 of nominal at that current. A
convex trim meets both, as B and C showed.

Closing the gap within 5 bits would need the upper steps of every part
within about 2.6% of each other. That means removing their growth with the
code and bringing the carries' sigma under about 1% of a step, which by our
estimate takes some 50 times the units' gate area. Otherwise the slow
corner's code-16 branch at 27 C must rise above about 196 nA (schematic), or
the trim needs the sixth bit that Production trim describes.

Samples without a value
-----------------------

Some runs at ss_cold gave no value: samples 15 and 29 of the unchanged
schematic and sample 19 of C. In each, gmin stepping put NY near -0.65 V.
In the unchanged runs the retry without gmin stepping then found a point
with PB at 0.556 V, which the transient held with 9.9 uA in branch 0 for
the whole 3.1 ms. In C the retry landed on the NY point again. This concerns
the bench's operating point on the schematic, not the trim steps, and it was
not pursued here.
