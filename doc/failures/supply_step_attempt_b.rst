Supply steps, attempt B: a cascode under PB
===========================================

The first attempt is recorded in `supply_step_pb_capacitance.rst`. It
found that 0.32 pF of PB's 6.0 pF went to nets that do not follow VDD, most
of it the trim's unit drains and the self-cascode drains, and that an nfet
cascode tried in scratch netlists took much of it away.

What we changed
---------------

We drew that cascode into the reference and the trim, schematic and layout
alike:

- XNC (W 4, L 0.5) runs from PB down to a new net PN. The self-cascode
  drains on PB's side (XN2UB, XN2UD, XN2UE, XN2UG) and the trim's five nfet
  switches now sit on PN, so PB carries only pfet gates and drains, the
  cascode's drain and wiring.
- The cascode's gate NG is a copy of XNC (XNG1, W 4, L 0.5, at half its
  current) over four parallel nfet diodes of W 10, L 0.5 (XNG2A to XNG2D),
  fed by one pfet on PL (XPG, W 0.5, L 16, about 12.5 nA). PN then sits one
  diode voltage up.
- In the layout the four diodes, XNC and XNG1 stand right of the
  self-cascodes above the run detector's capacitor. PN's bus runs on from
  the self-cascodes to XNC and down to the trim's switches, and PB no
  longer enters the trim or the self-cascode block. XNC's drain rises alone
  to PB's channel track, which now ends there. XPG stands in the start-up
  row right of the holds, and PL's channel track runs on to its gate.

No MIM was added, and the injector was left as it was.

Operating point
---------------

From `signoff sim` runs of a plain operating-point deck on the extracted
core (code 16):

========  =====  =====  =====  =====
Corner    NX2 V  PN V   PB V   VB0 nA
========  =====  =====  =====  =====
tt        0.117  0.349  0.714  242.7
ss_cold   0.103  0.403  0.500  181.9
ff_hot    0.138  0.283  0.947  331.5
========  =====  =====  =====  =====

The ss_cold row is from source stepping alone (gmin stepping landed on a
false point there). The cascode keeps about 0.1 V across itself at
ss_cold and 1.62 V, and the self-cascodes keep about 0.15 V at ff_hot.
The branch at tt came out 2.9% under 250 nA. We shortened Rx and Rc by 3%
at their ratio (Rx 22.46 um, Rc 62.6 um a segment), and the start-up bench
then gave 251.4 nA at tt, 188.4 nA at ss_cold and 343.2 nA at ff_hot. The
figures below are from the re-centred core.

Figures
-------

`signoff sim signoff/alcbiastree.toml supply_step --corner tt,ss_cold,ff_hot
-j 2 --samples 0`, extracted core, limits 1% and 5%:

========  ==============  =============  ===========  ===================
Corner    step_small_pct  step_full_pct  brownout_us  brownout_peak_pct
========  ==============  =============  ===========  ===================
tt        0.746           5.23           69.7         100
ss_cold   0.927           6.28           98.0         100
ff_hot    0.602           4.23           40.5         100
========  ==============  =============  ===========  ===================

At ss_cold gmin stepping lands on the zero-current state. Retrying source
stepping inside the failed transient did not help, likely because it starts from
that state, so the bench now searches the operating point on its own first
(`benches/measure/robust_op.spice`, source stepping alone if gmin stepping
is refused) and the transient keeps its options.

The planted fault `tests/faults/detector_capacitor_on_pb.patch`, which
puts the run detector's 0.2 pF on PB in schematic and layout, still
matches in LVS. Before the re-centring it took step_full_pct at ff_hot from
4.28% to 16.8% (and step_small_pct to 2.22%), so supply_step_full catches
it at ff_hot, the one corner where the row passes without it. Its layout half now also joins the
plate to PB's track with a short metal3 piece, since that track ends at the
cascode.

Other rows
----------

`signoff sim signoff/alcbiastree.toml line --corner tt,ss_cold,ff_hot -j 2
--samples 0` gave line_regulation at most 1.19% (at tt), and the ground
bench at the same corners met ground_shift (at most 0.0036%).

After it, `signoff sim signoff/alcbiastree.toml mismatch --corner tt
--samples 30 -j 2` gave 247.5 to 257.3 nA over the 30 seeds
(accuracy_population met), branch_spread 0.0098 and branch_mismatch 1.07%.

On the re-centred core, `signoff sim signoff/alcbiastree.toml startup
--corner tt,ss_cold,ff_hot -j 2 --samples 0` gave start-up times of 84.0,
124.2 and 51.9 us (startup_fast, at most 300 us), against 179 us at ss_cold
before, since PB lost the nfet drains' capacitance.

`signoff sim signoff/alcbiastree.toml trim --corner tt,ff_hot -j 2
--samples 4` gave trim_error at most 0.78% and trim_step_min at least 0.83,
but trim_step_max reached 1.318 at ff_hot (limit 1.3) in two of eight
values.

`signoff sim signoff/alcbiastree.toml powerdown --corner tt,ss_cold,ff_hot
-j 2 --samples 0` met pd_supply (at most 0.31 nA), pd_branch (0.019 nA)
and pd_release (84.8 us at ss_cold), but pd_release_peak reached 117.9% at
ff_hot (limit 110%). We have not looked at the waveforms yet. The likely
cause is that the cascode's gate comes up only once PL has fallen and XPG
conducts, so PB no longer follows the injector at release as it did with
the self-cascodes on it.

What remains
------------

- supply_step_small is met at every corner. supply_step_full misses at tt
  (5.23%) and ss_cold (6.28%) and passes at ff_hot.
- PB's wiring to other nets is not yet shielded over VDD where it crosses
  the array, and no MIM is drawn. Both would take the full step further
  down, and the MIM costs start-up time at ss_cold.
- Before the re-centring, `signoff sim signoff/alcbiastree.toml mismatch
  --corner tt,ss_cold,ff_hot --samples 30 -j 2` gave a value for every seed
  at tt and ff_hot, but 2 of 30 seeds at ss_cold stopped on a false point
  of the poly resistors (a node at 5.7e276 V).
- The core is still 22204 um2 against 20000 um2. It was not redrawn.
- pd_release_peak at ff_hot needs the cascode's gate ready at release,
  for example held up during power-down.
- trim_step_max at ff_hot must be looked into. We did not run the row on
  the same seeds before the change, so we cannot yet say whether the
  cascode caused it.

Not landed
----------

This attempt was built on a branch of its own and not merged, because it
misses two rows that the landed design meets (pd_release_peak and
trim_step_max at ff_hot) and leaves two mismatch seeds at ss_cold without a
value. The landed core is the first attempt's, with its figures. The next
attempt starts from this one: the cascode's gate held up through
power-down, PB shielded over VDD where it crosses the array, and a MIM from
PB to VDD over the fan-out.
