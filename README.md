# alcbiastree

alcbiastree is a sub-microwatt bias tree for SKY130 (sky130A). It delivers six
250 nA currents to the integrator OTAs of a single-phase metering chip's
delta-sigma modulators, and makes each delivered current observable on one
analog test pin and checkable by an on-chip self-test.

We distribute currents, not gate voltages. A weak-inversion beta-multiplier
reference (nfet_01v8, K = 8) sets a PTAT current, and a cascoded pfet fan-out
sources one current per branch. The reference's degeneration is res_xhigh_po
(Rx) in series with res_generic_po (Rc = 2.68 Rx), whose temperature
coefficients cancel, so the resistance is flat within about 0.2% over 0 to
70 C. Each branch is sunk at its
consumer by a receiver: a self-cascoded local nfet diode with an equal
observation replica beside it. The replica copies the current that actually
arrived, so an open, leaky or lifted branch shows up where a supply-current
test would not. A transmission-gate mux brings one replica to the test pin TP
or to a window comparator whose thresholds are 6/7 and 8/7 of five times RR,
a one-unit replica of the reference that runs all the time into the window's
own diode, so a run switches nothing on the fan-out's bias. During a run the
mux holds every unselected replica line at the comparator's level, on a ramp
of about 50 us that HEN starts and stops. A SystemVerilog sequencer steps the
mux and latches six pass bits. PD powers the analog part down to leakage, and TRIM[4:0], set
from the chip's fuses, moves the reference in steps of about 1.5% of the
branch.

```
          alc_core (drawn)
          +-------------+   +----------------+  PB, PC  +--------------------+
VDD ----->| alc_startup |-->| alc_reference  |--------->| alc_fanout         |-- OUT[5:0] -- 1.5 mm --> alc_receiver x6 (drawn) --> IN[5:0] to the OTAs
          | RDY         |   | beta multiplier|          | 31 cascoded units  |                              |
          +-----+-------+   +----------------+          | RR: 1 unit, always |-- RR --+              RET[5:0], 1.5 mm back
                |                                        +--------------------+        |                      |
                | RDY                                                                  v                      v
 clk, start,    v                                  SEL[6:0], TPEN, CMPEN, HEN    +-----------+
 msel[2:0] -> alc_selftest (SystemVerilog) ------------------------------------> |  alc_mux  |--- TP (tester, 0.9 V)
                ^      pass[5:0]                    RREN_B, WEN                  |  + holds  |
                |                                                                +-----+-----+
                |                                                                      | CMP
                +---- above_lo, above_hi <---- alc_window (6/7 and 8/7 of 5 x RR) <---+
```

## Pins and modes

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V | supply |
| OUT0..OUT5 | current | 250 nA each, sourced into the consumer's receiver over its line |
| TP | analog, tester at 0.9 V | one replica or RR, chosen by msel, for the tester |
| PD | 1.8 V logic, high = power-down | reference, fan-out, start-up and window off, RDY low, the sequencer in reset with every switch open and the pass bits cleared |
| TRIM[4:0] | 1.8 V logic, static | reference trim from the chip's fuses, code 16 untrimmed, about 1.5% of the branch a code |
| clk, start, msel[2:0] | 1.8 V logic | self-test clock (100 kHz), run request and observe select |
| rdy | 1.8 V logic | start-up detector switched; it rises before the branches settle |
| pass[5:0] | 1.8 V logic | one pass bit a branch after a run |

| Mode | Entered by | What the block does |
|---|---|---|
| normal | PD low, once the start-up time has passed after the supply ramp or PD release | six branches delivered, the self-test idle, every mux switch open |
| self-test | start high | the sequencer brings each replica to the window in turn and sets a pass bit for each branch within 6/7 and 8/7 of five times RR, in at most 64 cycles; the unselected replica lines are held at the window's level on a ramp, and the mux draws about 1 to 1.7 uA while they are |
| observe | msel 0 to 6 | one replica (0 to 5) or RR (6, a fifth of a branch) on TP for the tester; msel 7 leaves TP open |
| power-down | PD high | every branch below 0.5 nA and the analog part below 5 nA; release is a fresh start-up, and a run cut by PD sets no pass bit until a new run completes |
| trim | TRIM[4:0] | set once from the fuses; the tester measures branch 0's copy on TP at 0.9 V and picks the code nearest 250 nA ([trim description](doc/trim.rst)) |

## Results

Worst value over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Every analog block
(the core, the six receivers, the mux and the window) is simulated from its
extracted layout (capacitance only), and the standard cells and the 1.5 mm
lines from their schematics and estimated wire loads. Every simulation
integrates with gear (the configurations' [spice] options), because the
trapezoidal rule rang on the branch currents at ss_cold. Signoff's own table
labels every simulated row "on the schematic", since the configuration is of
kind models; its footnotes name the cells that were simulated from SPICE.
Mismatch rows use 30 fixed-seed samples at tt, the window's two spread rows,
the silicon population row and rr_spread 30 at each corner, and the
three trim rows 30 at each corner at 27 C. The power-down rows hold PD high
in the powerdown and pd_selftest benches; every other row runs at code 16
with PD low. The model, logic and flow rows come from the project's own
commands, which run at no analog corner, so signoff lists them under tt.
The figures come from `bash .ci/run` in a fresh clone of commit 059e28b
beside a read-only copy of the shared folder, with CI=true and no HOME. It
took 1914 s (31 min 54 s) on 8 cores, over the 30 minutes that CI aims at,
and ended in SIGNOFF PASS for alc_core, alc_mux, alc_receiver and alc_window,
and in SIGNOFF OPEN for alcbiastree. Every row of the specification is met
but trim_error at ss_cold, which the analysis and the three attempts in
`doc/failures/` show out of reach with five bits (best figure at ss_cold 0.51
to 5.39% over 30 parts). Three project rows are open: background_dip (4.8 to
5.1%, all from the OTA tail copy while a replica line's hold lifts it) and
the two supply-step rows (2.6 to 4.1% and 20 to 31%), each with its
attempts in `doc/failures/`. The planted fault on PB waits for a core that
meets supply_step_full, and the core is over its area budget. All of these
are on the open list (`signoff/pending`). The datasheet's tables and curves
come from the same run. The commits after it change documents, the open
list's wording and the datasheet generator, whose tests `make check` passes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each delivered branch current, into its local diode | at least 160, at most 380 | 182.98 | nA | ss_cold | 182.98 | 343.23 | met |
| Each branch current at typical and 27 C, untrimmed | at least 237.5, at most 262.5 | 247.62 | nA | tt | 247.62 | 247.62 | met |
| Supply current less the delivered outputs, self-test idle | at most 500 | 191.94 | nA | tt | 191.94 | 191.94 | met |
| Branch-to-branch mismatch, sigma of the pair difference over mean | at most 3 | 0.80368 | % | tt, sigma of 30 samples | 0.80368 | 0.80368 | met |
| Change of each branch across 1.62 to 1.98 V | at most 5 | 1.19 | % | ss_cold | 0.48287 | 1.19 | met |
| Time after a 10 us supply ramp until every branch stays within 10% of its final value | at most 500 | 162.97 | us | ss_cold | 52.677 | 162.97 | met |
| Test-pin copy against the branch it mirrors, pin at 0.9 V | at most 3 | 0.14891 | % | ff_hot | 0.1081 | 0.14891 | met |
| Whole circuit with the sequencer: pass bits set after power-up and self-test, typical corner | at least 6 | 6 |  | tt | 6 | 6 | met |
| Whole circuit with the sequencer: pass bits set after power-up and self-test | at least 6 | 6 |  | tt | 6 | 6 | met |
| Clock cycles from start until all six pass bits are set, fault-free | at most 64 | 59.501 | cycles | ss_cold | 59.5 | 59.501 | met |
| Self-test fails the one branch held low, and only that one | at least 1 | 1 |  | tt | 1 | 1 | met |
| Level at which the faulty branch is held, against its fault-free value | at most 70 | 68.915 | % | ff_hot | 67.684 | 68.915 | met |
| Self-test fails the one branch held high, and only that one | at least 1 | 1 |  | tt | 1 | 1 | met |
| Level at which the faulty branch is held, against its fault-free value | at least 130 | 130.82 | % | ff_hot | 130.82 | 133.02 | met |
| Local diode gm across 0 to 70 C against its 27 C value | at most 10 | 0.40573 | % | tt | 0.40573 | 0.40573 | met (stretch) |
| Real-number model against the transistors, branch current | at most 3 | 0.23086 | % | ss_cold | 0.035309 | 0.23086 | met |
| Self-checking bench and reset test of the sequencer: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 1.1682 | ns | tt | 1.1682 | 1.1682 | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.2239 | ns | tt | 0.2239 | 0.2239 | met |
| Routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Power-up with the start pin already high: pass bits set at the end | at most 0 | 0 |  | tt | 0 | 0 | met |
| OTA tail copying IN0 with the receiver's own pair, against branch 0 | at most 3 | 0.1987 | % | ff_hot | 0.021259 | 0.1987 | met |
| Largest deviation, of either sign, of any 2 us average of every delivered branch and of the OTA tail copy during a complete self-test run, from its value before the run | at most 0.5 | 5.134 | % | ff_hot | 4.8097 | 5.134 | missed, open |
| Supply current less the delivered outputs after a complete self-test run, once its ramps have ended | at most 230 | 191.96 | nA | tt | 191.96 | 191.96 | met |
| Change of a delivered branch when its consumer's ground moves by +-50 mV against the core's | at most 0.1 | 0.0135 | % | ss_cold | 0.00023308 | 0.0135 | met |
| Chip-to-chip spread of one untrimmed branch, sigma over mean (1.6%) | at most 0.016 | 0.011443 |  | tt, sigma/mean of 30 samples | 0.011443 | 0.011443 | met |
| RR, the one-unit reference replica, against branch 0 under mismatch: five times RR over the branch, sigma | at most 2 | 1.5433 | % | ss_cold, sigma of 30 samples | 1.1443 | 1.5433 | met |
| Low trip point of the window, observed current over RR (6/7, +-3%) | at least 0.8314, at most 0.8829 | 0.84047 |  | ff_hot | 0.84047 | 0.85942 | met |
| High trip point of the window, observed current over RR (8/7, +-3%) | at least 1.1086, at most 1.1771 | 1.124 |  | ff_hot | 1.124 | 1.1472 | met |
| Sigma of the low trip point under mismatch | at most 0.0086 | 0.0084689 |  | ss_cold, sigma of 30 samples | 0.0066483 | 0.0084689 | met |
| Sigma of the high trip point under mismatch | at most 0.0114 | 0.0086767 |  | ss_cold, sigma of 30 samples | 0.0068558 | 0.0086767 | met |
| Test-pin copy of branch 0 under mismatch, mean +- 3 sigma | at least -3, at most 3 | 1.5266 | % | tt, 3sigma of 30 samples | -1.1494 | 1.5266 | met |
| Fault-free self-test under mismatch: pass bits set, mean over samples | at least 6 | 6 |  | tt, mean of 30 samples | 6 | 6 | met |
| Leakage of the open mux switches into the bus, branch 0 or RR to TP and branch 0 to CMP (1% of a 250 nA branch) | at most 2.5 | 0.05144 | nA | ff_hot | 0.0005 | 0.05144 | met |
| Drop from RR to TP, RR sourced into the tester at 0.9 V. The fan-out's RR source loses under 0.1% of its current up to 1.375 V on RR at ss_cold, the lowest supply, so the mux may drop 0.45 V | at most 0.45 | 0.0095416 | V | ss_cold | 0.0001923 | 0.0095416 | met |
| Step of a held RET line at its replica's drain when its SEL closes, 2 us average after the edge against the 2 us before it, lines 0 and 1 | at most 30 | 16.014 | mV | ff_hot | 1.5974 | 16.014 | met |
| Time after HEN rises until a held RET line stays within 10 mV of its level at the end of an eight-cycle warm-up, so that slot 0 at 80 us sees a settled hold | at most 75 | 73.22 | us | ff_hot | 65.95 | 73.22 | met |
| Supply current of the mux in idle after a run, once its holds have ramped down | at most 1 | 0.2603 | nA | ff_hot | 0.076056 | 0.2603 | met |
| Time with TPEN and CMPEN both high, sequencer in d_cosim | at most 0 | 0 | ns | tt | 0 | 0 | met |
| Lowest branch current with the resistor's temperature coefficient, which ngspice drops, put back from the kit's tc1 and tc2 | at least 160 | 179.8 | nA | ss_cold | 179.8 | 351.15 | met |
| Highest branch current with the resistor's temperature coefficient, which ngspice drops, put back from the kit's tc1 and tc2 | at most 380 | 352.84 | nA | ff_hot | 181.27 | 352.84 | met |
| Branch 0 under mismatch with res_xhigh_po's temperature coefficient, which ngspice drops, put back from the kit's tc1 and tc2 for Rx alone | at least 160, at most 380 | 176.95 | nA | ss_cold sample 4 | 176.95 | 361.55 | met |
| Branch 0 under mismatch at typical and 27 C, untrimmed | at least 237.5, at most 262.5 | 244.21 | nA | tt sample 4 | 244.21 | 254.69 | met |
| Silicon resistance of the reference's Rx and Rc in series across 0 to 70 C against its 27 C value | at most 1 | 0.1613 | % | tt | 0.1613 | 0.1613 | met |
| Supply current of the core's own transistors in power-down, PD high, the sequencer's leakage not included | at most 5 | 0.37447 | nA | ff_hot | 0.1625 | 0.37447 | met |
| Each delivered branch in power-down, the largest of the six | at most 0.5 | 0.018551 | nA | ff_hot | 0.012447 | 0.018551 | met |
| Time after PD falls until every branch stays within 10% of its final value | at most 500 | 126.74 | us | ss_cold | 34.798 | 126.74 | met |
| Largest branch after PD falls, against its final value | at most 110 | 104.91 | % | ff_hot | 100 | 104.91 | met |
| Pass bits set after PD rises during a self-test run, through the release, until a new run starts | at most 0 | 0 |  | tt | 0 | 0 | met |
| Pass bits set by the new run after a self-test cut by power-down | at least 6 | 6 |  | tt | 6 | 6 | met |
| Largest deviation of any branch from its settled value after a 50 mV supply step with 1 us edges, up and down | at most 1 | 4.1372 | % | ss_cold | 2.6046 | 4.1372 | missed, open |
| Largest deviation of any branch from its settled value after the supply steps from 1.62 to 1.98 V and back with 1 us edges | at most 5 | 31.311 | % | ss_cold | 19.976 | 31.311 | missed, open |
| Time after a 10 us supply ramp until every branch stays within 10% of its final value, against the plan's bound | at most 300 | 162.97 | us | ss_cold | 52.677 | 162.97 | met |
| Time after the supply returns from 0.9 V, held 20 us, until every branch stays within 10% of its final value | at most 500 | 102.35 | us | ss_cold | 25.812 | 102.35 | met |
| Largest branch after the supply returns from a 20 us brown-out to 0.9 V, against its final value | at most 110 | 100.01 | % | ss_cold | 100 | 100.01 | met |
| Branch 0 at the trim code nearest 250 nA, as a tester trims it at 27 C, against 250 nA | at most 1 | 5.3936 | % | ss_cold temp=27 sample 4 | 0.0019792 | 5.3936 | missed, open: out of reach with five bits at ss_cold |
| Smallest step between neighbouring trim codes over all 32, against the nominal step of 1.5% of the same part's branch 0 at code 16 | at least 0.7 | 0.82191 |  | ss_cold temp=27 sample 16 | 0.82191 | 0.91742 | met |
| Largest step between neighbouring trim codes over all 32, against the nominal step of 1.5% of the same part's branch 0 at code 16, so that a half step stays under 1% of it | at most 1.3 | 1.2274 |  | tt temp=27 sample 7 | 1.0329 | 1.2274 | met |

The silicon rows put back res_xhigh_po's temperature coefficient, which
ngspice drops, on Rx alone, with Rx and Rc read from the voltages across
them in the same run. With the resistance flat, the stretch gm row reads
0.33% (the plain simulated change is 2.5%). Every row of the specification
is built, and of the specification the open list, `signoff/pending`, holds
only trim_error. The mismatch bench also runs 300 seeds at each corner
outside CI (`make population`); at commit 059e28b every seed gave a value.
The [datasheet](doc/datasheet.rst) gives every figure with
its least, typical and greatest value, its source and its curves, with the
noise, ground-shift and idle logic power estimates, and the
[supply-ripple record](doc/ripple.rst) of the model.

## Layout

Every analog block is drawn by a Magic Tcl script with the kit's device
generators and hand-drawn metal: the core (reference, start-up and
fan-out), the receiver, the mux and the window. Each passes its own analog
configuration (`signoff/alc_core.toml`, `signoff/alc_receiver.toml`,
`signoff/alc_mux.toml`, `signoff/alc_window.toml`) with zero DRC errors in
both decks, an LVS match and the lef check in the same CI run, and every
bench of `signoff/alcbiastree.toml` simulates the four from their
extractions.

| Cell | Area | Matching |
|---|---|---|
| alc_core | 22204 um2 | fan-out units 5 rows by 7 columns with a dummy column each side, every row holding one unit of each branch, and the centre column holding RR's one unit in the middle row and dummies in the others; PB diode and mirror leg strings interleaved with end dummies; K = 8 pair as a 3 by 3 block with XN1 in the middle inside a ring of dummies; Rx (two res_xhigh_po segments) and Rc (80 res_generic_po segments) each in its own array with a dummy segment at each end; the trim's 31 units and its copy in a column right of the core, nine rows of four equal units with bit 4 in rows 0, 2, 5 and 7 and bit 3 in rows 1 and 6, over a band of steering switches |
| alc_receiver | 1890.7 um2 | diode and replica stacks in two rows of ten fingers, A and B swapped between the rows, a dummy at each end of each row |
| alc_mux | 5377.9 um2 | nine slices in one row, each an inverter column beside its transmission gate, nfets below and pfets above; the OBS bus on metal2 along the foot of the gate nfets, under a VSS track that keeps the select wiring off it; below them a hold row (each line's select switch under its inverter and follower under its gate), the six 20/4 pfet diodes of the hold bus in one well, and the RAMP string (25 res_xhigh_po segments with end dummies) and its nfet gate capacitor |
| alc_window | 15569 um2 | the 21 nfet ratio units (7 RR diode, 6 low sink, 8 high sink) in one column in the mirror-symmetric order R H L R H L H R L H R H L R H L H R L H R, so that every group's centroid is the middle unit, with a dummy unit at each end; the pfet diode (fifteen 8/20 fingers) and its two three-finger copies in one column, D L D D D H D D D H L D D D D D H D D L D with a dummy at each end; the two RR steering switches; clamps above the pfet column, enable switches and output inverters in two rows below |

The areas are signoff's area_um2 of each cell in the CI run of commit
059e28b. The pictures `doc/alc_core_layout.png`,
`doc/alc_receiver_layout.png`, `doc/alc_mux_layout.png` and
`doc/alc_window_layout.png` are made by `make pictures`.

Each cell's LEF abstract (`build/layout/CELL.lef`, from `make layout`) is
written by Magic's `lef write -pinonly` from the cell's GDS
(`flow/lef.tcl`), so it is never edited by hand. Its SIZE is the cell's
bounding box over every shape, its pins are the labelled ports on the metal
they are drawn on (VDD as power, VSS as ground), and the rest of the metal
is obstruction. The sizes and pins below are read from the abstracts that
`make layout` wrote at commit 059e28b.

| Cell | LEF size (um) | Pins |
|---|---|---|
| alc_core | 228.700 x 97.095 | VDD, VSS on met3; PD, TRIM0..TRIM4, RDY, RR, OUT0..OUT5 on met2 |
| alc_receiver | 172.360 x 10.980 | IN, VSS on met2; RET on met1 |
| alc_mux | 48.000 x 112.040 | SEL0..SEL6, TPEN, CMPEN on met3; RET0..RET5, RR, TP, CMP on met2 on the top edge, HEN on met2 on the bottom edge; VDD, VSS on met1 straps along the cell |
| alc_window | 60.340 x 258.030 | VDD, VSS on met3; EN, RREN_B, RR, CMP, ABOVE_LO, ABOVE_HI on met2 |

## Use

| Command | What it does |
|---|---|
| `make top` | the main job: the whole circuit with the sequencer in d_cosim at tt (power-up, idle, self-test) |
| `make test` | builds the sequencer and the layouts and runs `signoff run` on each configuration in `signoff/`, as CI does |
| `make check` | the known-answer tests of the project's own measurement code (part of `make test`) |
| `make crossings` | runs each block's shortest bench once at the crossings in `crossings/crossings.toml`, outside CI |
| `make population` | runs the mismatch bench at 300 seeds at each corner and writes the datasheet's population table with its command and commit, outside CI |
| `make ripple` | fits the model at tt and runs it for 1 s with 50 Hz supply ripple, writing `doc/ripple.rst`, outside CI |
| `make datasheet RUN="..."` | after `make test`, sweeps the branch current and runs the noise bench, then writes the datasheet's tables and curves, outside CI |

One bench at one corner runs with
`signoff sim signoff/alcbiastree.toml BENCH --corner CORNER` (add
`--samples 0` to leave out the mismatch samples). Its deck, log and figures
land under `build/signoff/`.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), with ngspice 45 (d_cosim with Icarus), Icarus Verilog 13,
Magic and Netgen for the layouts, OpenROAD and Yosys with the stock flow
scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`.
`make ripple` and `make datasheet` install matplotlib from PyPI into a
virtual environment under `build/`. The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the open list in
`signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| alc_reference | spice/alc_reference.spice | VDD VSS PB PC SU NY |
| alc_trim | spice/alc_trim.spice | VDD VSS SU NY PB TRIM0..TRIM4 |
| alc_startup | spice/alc_startup.spice | VDD VSS PD PB PC SU RDY |
| alc_fanout | spice/alc_fanout.spice | VDD PB PC OUT0..OUT5 RR |
| alc_core | spice/alc_core.spice | VDD VSS PD TRIM0..TRIM4 RDY OUT0..OUT5 RR |
| alc_receiver | spice/alc_receiver.spice | IN RET VSS |
| alc_mux | spice/alc_mux.spice | VDD VSS RET0..RET5 RR SEL0..SEL6 TPEN CMPEN HEN TP CMP |
| alc_window | spice/alc_window.spice | VDD VSS EN RREN_B CMP RR ABOVE_LO ABOVE_HI |
| alc_line | spice/alc_line.spice | A B VSS (estimated 1.5 mm met2 line) |
| alcbiastree | spice/alcbiastree.spice | analog top: VDD VSS PD TRIM0..TRIM4, logic-side pins, FAR0..5, IN0..5, TP |
| alc_selftest | rtl/alc_selftest.sv | clk rdy pd start msel[2:0] above_lo above_hi, pass[5:0] sel[6:0] tp_en cmp_en rr_en win_en hold_en |
| alcbiastree (model) | model/alcbiastree.sv | real-valued vdd, clk start msel[2:0] pd trim[4:0], branch held for fault studies; branch, test-pin and supply currents, rdy pass[5:0] and the mux and window controls |
| alc_logic | spice/alc_logic.spice | d_cosim wrapper of alc_selftest with 5 ns bridges and sky130_fd_sc_hd buffers |

A consumer copies IN with exactly the receiver's own structure: four stacks
of two nfet_01v8 fingers of W 2 um L 16 um in parallel, under two W 8 um L 1 um
fingers, all gates on IN. Any other build of the same W/L reads high, because
the kit models fingers and stacks apart from one wide device (one W 4 um
L 16 um device under a W 16 um L 1 um device read 12 to 15% high in a scratch
deck), and the lower devices work at a drain voltage of about 0.12 V.

The sequencer has `win_en` and `hold_en` outputs beyond the plan's port list.
`win_en` enables the window comparator during a run, and `hold_en` starts the
mux's line holds; both are high in the warm-up and the slots, and `alc_logic`
brings them out as WEN and HEN. `rr_en` takes RR off the window's diode, and
only observe with msel 6 leaves it so; `alc_logic` brings it out inverted as
RREN_B. The holds ramp down by their own RC once HEN falls, so a run that
ends in any way (all six slots, start falling, power-down) needs no clock
to leave them off.

## Files

- `spice/`: one block a file; `benches/`: plain ngspice decks, with shared
  fixtures in `benches/common/`, and the trim search in `benches/trim/`;
  `rtl/`: the sequencer.
- `layout/`: one Magic Tcl script a drawn cell (alc_core, alc_receiver,
  alc_mux, alc_window), with the drawing helpers that the core and the
  window share in `layout/common/draw.tcl`,
  built into `build/layout/` by `make layout`, and the script that makes the
  layout pictures in `doc/` (`make pictures`).
- `signoff/`: the locked limits (an unchanged copy), the configuration of the
  whole bias tree with its cells, benches and project rows, one analog
  configuration for each drawn cell, and the open list.
- `crossings/`: the crossings configuration, run by `make crossings` and
  never by CI; its results are in `doc/crossings.rst`.
- `model/`: the real-number model of the whole block around the
  sequencer's RTL; `benches/model/`: the model bench that fits it at each
  corner and checks it against the transistors, and the ripple record.
- `tb/`: the sequencer's self-checking testbench on the model and its Icarus
  reset test, run by the logic bench.
- `flow/`: the script that takes the sequencer through the kit's stock
  OpenROAD flow at its slow and fast corners, and the reader of its reports.
- `tests/`: the known-answer tests of our measurement code, with their
  inputs in `tests/cases/`; `tests/faults/`: the planted faults (a mux
  pfet on the wrong select, a window sink unit at half its length, each in
  the schematic and the layout alike; a replica unit strapped to a branch in
  the core's layout; a low-sink unit strapped to the high sink in the
  window's layout; the start-up detector left undischarged in power-down,
  in the schematic and the layout alike; a pass bit set from the low
  threshold alone in the sequencer; and the run detector's capacitor on PB,
  which waits on the open list until the core meets supply_step_full).
- `doc/datasheet.rst`: the datasheet, whose tables and curves are made by
  `doc/datasheet.py`; `doc/design_review.rst`: the review's findings and
  what covers them; `doc/failures/`: a note for each design failure met on
  the way.

The wire loads are estimates: the kit's res_generic_m2 for each line's
resistance and a plain capacitor of 75 fF at each end, since the kit has no
wire capacitor device.
