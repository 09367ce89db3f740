import math
import os
import re
import subprocess
import sys
from time import sleep
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
CELLS = ("alc_core", "alc_receiver", "alc_mux", "alc_window")
SUPPLY_RANGE = (1.62, 1.8, 1.98)
CHECK_LEVELS = (1.75, 1.66, 1.85, 1.94)
HELD_BRANCH = 2
PARALLEL = 3
# The transistor runs are untrimmed and powered, so the model's pins match them.
MODEL_PINS = ("+pd=0", "+trim=16")

# TIMELINE, IN US
# A supply step kicks every branch by a few % and the reference takes tens of us to recover,
# so steps are 50 us ramps and each level is held 250 us before its last 50 us are averaged.
RAMP = 10.0
FIRST_HOLD = 400.0      # start-up, and the first level
STEP = 50.0
HOLD = 250.0
WINDOW = 50.0
FALL_FROM = 1.62
FALL_TO = 0.6
FALL_TIME = 340.0
# RR's slots are longer than a branch's, since RR settles into the window's input at 50 nA, and the
# holds' slot covers their rise of at least 50 us.
BRANCH_SLOT = 70.0
RR_SLOT = 200.0
HOLD_SLOT = 250.0
SLOT_WINDOW = 30.0
# PB settles in about 20 us after a code change, so each trim code is held 150 us. Codes 5 and 27
# are held out of the fit and checked against the model.
UNTRIMMED = 16
FIT_CODES = (0, 8, 24, 31)
CHECK_CODES = (5, 27)
TRIM_SLOT = 150.0
PD_SLOT = 60.0


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# SUPPLY WAVEFORMS

def staircase(levels):
    """Breakpoints (us, V) of a ramp to the first level and a step to each other level, and each level's window."""
    points, windows = [(0.0, 0.0), (RAMP, levels[0]), (FIRST_HOLD, levels[0])], [(FIRST_HOLD - WINDOW, FIRST_HOLD)]
    now = FIRST_HOLD
    for level in levels[1:]:
        points += [(now + STEP, level), (now + STEP + HOLD, level)]
        now += STEP + HOLD
        windows.append((now - WINDOW, now))
    return points, windows


def supply_plan(corner_vdd):
    levels = [corner_vdd] + [level for level in SUPPLY_RANGE if not math.isclose(level, corner_vdd)]
    points, windows = staircase(levels)
    now = points[-1][0]
    if not math.isclose(points[-1][1], FALL_FROM):
        points.append((now + STEP, FALL_FROM))
    fall_start = now + STEP + 20.0
    points += [(fall_start, FALL_FROM), (fall_start + FALL_TIME, FALL_TO), (fall_start + FALL_TIME + 10.0, FALL_TO)]
    return {"levels": levels, "points": points, "windows": windows, "fall": (fall_start, fall_start + FALL_TIME)}


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def pwl(points):
    return "PWL(" + " ".join(f"{number(time)}u {number(volts)}" for time, volts in points) + ")"


# DECKS

def top_copy(folder):
    """spice/alcbiastree.spice with the cells left to the netlist, and an ammeter on the window's RR port."""
    source = ROOT / "spice" / "alcbiastree.spice"
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            name = Path(match[1])
            if name.stem not in CELLS:
                lines.append(f'.include "{(source.parent / name).resolve()}"')
            continue
        if re.match(r"(?i)XWIN\s", line):
            words = line.split()
            if len(words) != 10 or words[6].upper() != "RR":
                raise MeasureError(f"{source}: the window's line changed: {line}")
            words[6] = "RR_WINDOW"
            lines += ["VRRWINDOW RR RR_WINDOW 0", " ".join(words)]
            continue
        lines.append(line)
    if not any(line.startswith("VRRWINDOW") for line in lines):
        raise MeasureError(f"{source} has no window")
    path = Path(folder) / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_head(title, top):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{top}"',
        "* Trapezoidal integration rings by microamps on the ammeters of idle nodes.",
        ".option method=gear",
        "",
    ])


TOP_INSTANCE = """XPDTIE 0 0 vdd vdd pd_high pd sky130_fd_sc_hd__conb_1
XTRIMTIE 0 0 vdd vdd trimhi trimlo sky130_fd_sc_hd__conb_1
XTOP vdd 0 {pd} {trim0} {trim1} {trim2} {trim3} {trim4} {rren_b} {wen} {hen} {sel0} {sel1} {sel2} {sel3} {sel4} {sel5} {sel6} {tpen} {cmpen}
+ rdy above_lo above_hi far0 far1 far2 far3 far4 far5 in0 in1 in2 in3 in4 in5 tp alcbiastree
VB0 far0 in0 0
VB1 far1 in1 0
VB2 far2 in2 0
VB3 far3 in3 0
VB4 far4 in4 0
VB5 far5 in5 0
XRDY rdy 0 0 vdd vdd rdy_logic sky130_fd_sc_hd__buf_2
XLOLOAD above_lo 0 0 vdd vdd lo_logic sky130_fd_sc_hd__buf_2
XHILOAD above_hi 0 0 vdd vdd hi_logic sky130_fd_sc_hd__buf_2
VTESTER tester 0 {{vtp}}
VTP tester tpwire 0
RTP tpwire tp 5k
CTP tp 0 5p
"""

IDLE_PINS = dict(rren_b="high", wen="low", hen="low", tpen="low", cmpen="low", **{f"sel{k}": "low" for k in range(7)})
UNTRIMMED_PINS = dict(pd="pd", trim0="trimlo", trim1="trimlo", trim2="trimlo", trim3="trimlo", trim4="trimhi")

HOLD_DEVICES = """* BRANCH 2 HELD LOW
* The self-test bench's hold: a self-cascoded pair of about 0.45 times the local diode.
VHOLD in2 holdtop 0
XHOLDUP holdtop in2 holdmid 0 sky130_fd_pr__nfet_01v8 W=16 L=2.44 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHOLDLOWA holdmid in2 holdstack 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHOLDLOWB holdstack in2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=19.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""

BRANCHES = " ".join(f"i(VB{k})" for k in range(6))


def supply_source(points):
    return f"VSUP vsup 0 {pwl(points)}\nRSUP vsup vddsource 2\nVIDD vddsource vdd 0\n"


def transient_control(saved, stop):
    """A transient from power-up that writes the saved vectors on one scale to run.txt."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 0.5u {stop:g}u uic",
        f"wrdata run.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def staircase_deck(title, top, points, stop, pair, held=False):
    """Supply staircase with the tree idle, the control pins tied off by a standard cell."""
    saved = f"v(vdd) v(rdy) {BRANCHES} i(VIDD) {' '.join(pair)}" + (" i(VHOLD)" if held else "")
    return deck_head(title, top) + "\n".join([
        supply_source(points),
        "XTIE 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1",
        TOP_INSTANCE.format(**IDLE_PINS, **UNTRIMMED_PINS),
        HOLD_DEVICES if held else "",
        transient_control(saved, stop),
    ])


def observe_plan(vdd):
    """Each replica to the test pin, then RR to the test pin, RR into the window's input, and the holds on.

    'rren' stands for the sequencer's rr_en, which reaches the top as RREN_B.
    """
    highs = [[f"sel{k}", "tpen"] for k in range(6)] + [["sel6", "tpen", "rren"], ["rren", "wen"], ["rren", "wen", "hen"]]
    slots, start = [], FIRST_HOLD
    for high in highs:
        length = HOLD_SLOT if "hen" in high else RR_SLOT if "rren" in high else BRANCH_SLOT
        slots.append({"start": start, "length": length, "high": high,
                      "window": (start + length - 1.0 - SLOT_WINDOW, start + length - 1.0)})
        start += length
    return {"slots": slots, "stop": start, "supply": [(0.0, 0.0), (RAMP, vdd), (start, vdd)]}


def pin_waveform(plan, name, vdd):
    """A control pin's PWL, with 5 ns edges. RREN_B is the complement of rr_en."""
    inverted = name == "rren_b"
    base = "rren" if inverted else name
    points = [(0.0, 0.0), (RAMP, vdd if inverted else 0.0)]
    for slot in plan["slots"]:
        if base in slot["high"]:
            on, off = slot["start"] + 1.0, slot["start"] + slot["length"] - 1.0
            low, high = (vdd, 0.0) if inverted else (0.0, vdd)
            points += [(on, low), (on + 0.005, high), (off, high), (off + 0.005, low)]
    return points


def observe_deck(title, top, vdd):
    plan = observe_plan(vdd)
    pins = list(IDLE_PINS)
    sources = []
    for pin in pins:
        sources.append(f"V{pin.upper()} {pin}_source 0 {pwl(pin_waveform(plan, pin, vdd))}")
        sources.append(f"R{pin.upper()} {pin}_source {pin} 1k")
    saved = f"v(vdd) {BRANCHES} i(VTP) i(v.xtop.vrrwindow) i(VIDD)"
    return plan, deck_head(title, top) + "\n".join([
        supply_source(plan["supply"]),
        *sources,
        TOP_INSTANCE.format(**{pin: pin for pin in pins}, **UNTRIMMED_PINS),
        transient_control(saved, plan["stop"]),
    ])


def trim_plan(vdd):
    """Code 16 through start-up, then each fitted and checked code, then PD raised at the last code."""
    codes = [UNTRIMMED, *FIT_CODES, *CHECK_CODES]
    slots, start = [], 0.0
    for index, code in enumerate(codes):
        length = FIRST_HOLD if index == 0 else TRIM_SLOT
        slots.append({"code": code, "start": start, "window": (start + length - 1.0 - SLOT_WINDOW, start + length - 1.0)})
        start += length
    return {"slots": slots, "pd": start, "stop": start + PD_SLOT, "vdd": vdd,
            "supply": [(0.0, 0.0), (RAMP, vdd), (start + PD_SLOT, vdd)]}


def trim_waveform(plan, bit):
    """TRIM<bit> for each slot's code, and PD at 'pd', with 5 ns edges."""
    vdd = plan["vdd"]
    level = lambda code: vdd if code >> bit & 1 else 0.0  # noqa: E731
    points = [(0.0, 0.0), (RAMP, level(plan["slots"][0]["code"]))]
    for previous, slot in zip(plan["slots"], plan["slots"][1:]):
        if level(slot["code"]) != level(previous["code"]):
            points += [(slot["start"], level(previous["code"])), (slot["start"] + 0.005, level(slot["code"]))]
    return points


def trim_deck(title, top, vdd):
    plan = trim_plan(vdd)
    sources = []
    for bit in range(5):
        sources.append(f"VTRIM{bit} trim{bit}_source 0 {pwl(trim_waveform(plan, bit))}")
        sources.append(f"RTRIM{bit} trim{bit}_source trim{bit} 1k")
    down = plan["pd"]
    sources.append(f"VPD pd_source 0 {pwl([(0.0, 0.0), (down, 0.0), (down + 0.005, vdd), (plan['stop'], vdd)])}")
    sources.append("RPD pd_source pd_drive 1k")
    pins = dict(pd="pd_drive", **{f"trim{bit}": f"trim{bit}" for bit in range(5)})
    return plan, deck_head(title, top) + "\n".join([
        supply_source(plan["supply"]),
        "XTIE 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1",
        *sources,
        TOP_INSTANCE.format(**IDLE_PINS, **pins),
        transient_control(f"v(vdd) v(pd_drive) {BRANCHES}", plan["stop"]),
    ])


WINDOW_DECK = """
* WINDOW, ITS LOADS AND A BENCH REFERENCE REPLICA
* The same fixture as the window bench: EN high and RREN_B low as in a run, the observed current
* from a self-cascoded nfet swept by its gate, RR from one pfet unit on a poly-biased diode.
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
xdut vdd 0 vdd 0 cmp rr above_lo above_hi alc_window
xbufferlo above_lo 0 0 vdd vdd logic_lo sky130_fd_sc_hd__buf_2
xbufferhi above_hi 0 0 vdd vdd logic_hi sky130_fd_sc_hd__buf_2
vgate gate_source 0 0
rgate gate_source observed_gate 100k
vobserved cmp observed_drain 0
xobservedupper observed_drain observed_gate observed_middle 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xobservedlower observed_middle observed_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrresistor rr_bias 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1150
xrrdiode rr_bias rr_bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrrunit rr_source rr_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrr rr_source rr 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(above_lo) v(above_hi) v(half) v(gate_source) i(vobserved) i(vrr) v(rr_bias) v(cmp) v(rr)

* A 1 mV sweep finds both trips, and a 50 uV sweep over 2 mV around each reads it. Each ratio is the
* observed current over five times RR, the branch that a fault-free replica returns.
dc vgate 0.3 0.75 1m
meas dc low_gate find v(gate_source) when v(above_lo)=v(half) rise=1
meas dc high_gate find v(gate_source) when v(above_hi)=v(half) rise=1
let low_from = 0.3 + 1m*floor((low_gate - 0.3)/1m) - 0.5m
let low_to = low_from + 2m
let high_from = 0.3 + 1m*floor((high_gate - 0.3)/1m) - 0.5m
let high_to = high_from + 2m
set low_from = $&low_from
set low_to = $&low_to
set high_from = $&high_from
set high_to = $&high_to

dc vgate $low_from $low_to 50u
let ratio = i(vobserved)/(5*i(vrr))
wrdata low.txt ratio v(above_lo) v(half) v(rr_bias) v(cmp) v(rr)

dc vgate $high_from $high_to 50u
let ratio = i(vobserved)/(5*i(vrr))
wrdata high.txt ratio v(above_hi) v(half) v(rr_bias) v(cmp) v(rr)
.endc
.end
"""


# RUNNING

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|cannot|singular matrix")


def run_decks(folder, decks):
    """Run every deck in its own folder, two at a time."""
    pending, running = list(decks.items()), []
    try:
        start_and_wait(folder, pending, running)
    finally:
        for _, _, process, log in running:
            process.kill()
            process.wait()
            log.close()


def start_and_wait(folder, pending, running):
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text = pending.pop(0)
            place = Path(folder) / name
            place.mkdir(exist_ok=True)
            for old in place.glob("*.txt"):
                old.unlink()
            (place / "run.sp").write_text(text)
            log = open(place / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
            running.append((name, place, process, log))
        finished = [entry for entry in running if entry[2].poll() is not None]
        if not finished:
            sleep(0.2)
            continue
        running.remove(finished[0])
        name, place, process, log = finished[0]
        code = process.returncode
        log.close()
        text = (place / "run.log").read_text(errors="replace")
        found = ERROR.search(text)
        if code != 0 or found:
            raise MeasureError(f"ngspice on {place}/run.sp: exit {code}" + (f", '{found[0].strip()}'" if found else ""))


def check_voltages(table, names, top, what):
    for name in names:
        values = table[name]
        if min(values) < -0.1 or max(values) > top + 0.1:
            raise MeasureError(f"{what}: {name} reaches {min(values):.4g} to {max(values):.4g} V, outside the rails")


# FITS FROM THE RUNS

def level_currents(table, windows, held=False):
    """Average branch currents, in nA, over each window; a held branch counts what its local diode takes."""
    needed = [f"i(vb{k})" for k in range(6)] + (["i(vhold)"] if held else [])
    missing = [name for name in ["time"] + needed if name not in table]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run's table")
    times = table["time"]
    result = []
    for start, stop in windows:
        row = []
        for k in range(6):
            current = measure.average(times, table[f"i(vb{k})"], start * 1e-6, stop * 1e-6)
            if held and k == HELD_BRANCH:
                current -= measure.average(times, table["i(vhold)"], start * 1e-6, stop * 1e-6)
            row.append(current * 1e9)
        result.append(row)
    return result


def level_pair_voltages(table, windows, pair):
    """Average volts across Rx and across Rc of the reference over each window."""
    missing = [name for name in ("time", *pair) if name not in table]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the run's table")
    times = table["time"]
    result = []
    for start, stop in windows:
        top, middle = (measure.average(times, table[name], start * 1e-6, stop * 1e-6) for name in pair)
        result.append((top - middle, middle))
    return result


def mean_fraction(table, reference):
    """The six branches' mean at each time point, each against its own reference current in nA."""
    branches = [table[f"i(vb{k})"] for k in range(6)]
    return [sum(current * 1e9 / level for current, level in zip(point, reference)) / 6 for point in zip(*branches)]


def fit_supply_run(table, plan, pair):
    times = table["time"]
    measure.covers(times, plan["points"][-1][0] * 1e-6, "supply run")
    top = max(volts for _, volts in plan["points"])
    check_voltages(table, ["v(vdd)", "v(rdy)"], top, "supply run")
    levels = plan["levels"]
    currents = level_currents(table, plan["windows"])
    fitted = {}

    # BRANCHES AND LINE
    slopes = []
    for k in range(6):
        level, slope = measure.fit_line(levels, [row[k] for row in currents])
        fitted[f"branch{k}_na"] = level
        slopes.append(slope)
    fitted["line_per_v"] = sum(slopes) / len(slopes)

    # SUPPLY CURRENT, LESS THE OUTPUTS
    own = [measure.average(times, table["i(vidd)"], start * 1e-6, stop * 1e-6) * 1e9 - sum(row)
           for (start, stop), row in zip(plan["windows"], currents)]
    fitted["supply_na"] = measure.fit_line(levels, own)[0]

    # SUPPLY WHERE THE REFERENCE STOPS
    # The branches' mean, against its value at the bottom of the range, falls through half on the slow fall.
    bottom = [row for level, row in zip(levels, currents) if math.isclose(level, FALL_FROM)][0]
    fraction = mean_fraction(table, bottom)
    fall_start, fall_stop = plan["fall"]
    stopped = measure.crossing(times, fraction, 0.5, rising=False, after=fall_start * 1e-6)
    if stopped > fall_stop * 1e-6:
        raise MeasureError("the branches had not stopped at the end of the fall")
    fitted["vdd_min"] = measure.at(times, table["v(vdd)"], stopped)

    # START-UP AND READY
    first = currents[0]
    rise = mean_fraction(table, first)
    good = measure.crossing(times, table["v(vdd)"], fitted["vdd_min"])
    delay, tau = measure.fit_start(times, rise, good)
    fitted["start_delay_us"] = delay * 1e6
    fitted["start_tau_us"] = tau * 1e6
    half = [volts / 2 for volts in table["v(vdd)"]]
    ready = measure.crossing(times, [rdy - middle for rdy, middle in zip(table["v(rdy)"], half)], 0.0, after=good)
    fitted["rdy_delay_us"] = (ready - good) * 1e6
    return fitted, currents, level_pair_voltages(table, plan["windows"], pair)


def fit_observe_run(table, plan, line_per_v, vdd):
    needed = ["time", "v(vdd)", "i(vtp)", "i(v.xtop.vrrwindow)", "i(vidd)"] + [f"i(vb{k})" for k in range(6)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the observation run's table")
    times = table["time"]
    measure.covers(times, plan["stop"] * 1e-6, "observation run")
    check_voltages(table, ["v(vdd)"], vdd, "observation run")

    def mean(name, window):
        return measure.average(times, table[name], window[0] * 1e-6, window[1] * 1e-6) * 1e9

    gains = []
    for k, slot in enumerate(plan["slots"][:6]):
        pin, branch = mean("i(vtp)", slot["window"]), mean(f"i(vb{k})", slot["window"])
        if pin <= 0:
            raise MeasureError(f"the test pin sources {-pin:.4g} nA with branch {k} selected")
        gains.append(pin / branch)
    rr_pin = mean("i(vtp)", plan["slots"][6]["window"])
    rr_window = mean("i(v.xtop.vrrwindow)", plan["slots"][7]["window"])
    if rr_pin >= 0 or rr_window <= 0:
        raise MeasureError(f"RR reads {rr_pin:.4g} nA at the test pin and {rr_window:.4g} nA into the window")

    # SUPPLY OF THE WINDOW AND THE HOLDS
    # Own supply, less the outputs, idle before the slots, with the window on, and with the holds on too,
    # where every replica is held.
    def own(window):
        return mean("i(vidd)", window) - sum(mean(f"i(vb{k})", window) for k in range(6))

    line = 1 + line_per_v * (vdd - measure.REFERENCE_VDD)
    idle = own((FIRST_HOLD - SLOT_WINDOW, FIRST_HOLD))
    window_on, holds = (own(slot["window"]) for slot in plan["slots"][7:9])
    copy_gain = sum(gains) / len(gains)
    replicas = copy_gain * sum(mean(f"i(vb{k})", plan["slots"][8]["window"]) for k in range(6))
    if holds - window_on < 0.01 * replicas:
        raise MeasureError(f"the holds draw {holds - window_on:.4g} nA with every replica held")
    return {
        "copy_gain": copy_gain,
        "rr_na": rr_window / line,
        "rr_copy_gain": -rr_pin / rr_window,
        "window_na": (window_on - idle) / line,
        "hold_gain": (holds - window_on) / replicas,
    }


def fit_window_run(low, high, vdd):
    fitted = {}
    for name, table, output in (("window_lo", low, "v(above_lo)"), ("window_hi", high, "v(above_hi)")):
        check_voltages(table, ["v(rr_bias)", "v(cmp)", "v(rr)", output], vdd, "window run")
        gate = table[next(iter(table))]
        fitted[name] = measure.ratio_at_trip(gate, table["ratio"], table[output], table["v(half)"])
    return fitted


# MODEL

def fit_trim_run(table, plan):
    """Trim step and bow from the mean branch at each fitted code, PD's fall, and the branches at the checked codes."""
    times = table["time"]
    measure.covers(times, plan["stop"] * 1e-6, "trim run")
    check_voltages(table, ["v(vdd)", "v(pd_drive)"], plan["vdd"], "trim run")
    currents = level_currents(table, [slot["window"] for slot in plan["slots"]])
    by_code = {slot["code"]: row for slot, row in zip(plan["slots"], currents)}
    untrimmed = by_code[UNTRIMMED]
    gains = {code: sum(ours / theirs for ours, theirs in zip(by_code[code], untrimmed)) / 6 for code in FIT_CODES}
    step, bow = measure.fit_trim(list(gains), list(gains.values()), UNTRIMMED)
    last = currents[-1]
    fall = mean_fraction(table, last)
    return {"trim_step": step, "trim_bow": bow, "pd_tau_us": measure.fit_fall(times, fall, plan["pd"] * 1e-6) * 1e6,
            "trim_gains": gains, "untrimmed": untrimmed, "checked": {code: by_code[code] for code in CHECK_CODES}}


def run_model(folder, points, samples, hold_ratio, pins=MODEL_PINS, name="replay"):
    folder = Path(folder)
    binary = folder / "replay.vvp"
    sources = [ROOT / "model" / "alcbiastree.sv", ROOT / "rtl" / "alc_selftest.sv", ROOT / "model" / "replay.sv"]
    with open(folder / "iverilog.log", "w") as log:
        subprocess.run(measure.iverilog_command(binary, sources), check=True, cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT)
    (folder / f"{name}_supply.txt").write_text("".join(f"{time:g} {volts:.6g}\n" for time, volts in points))
    (folder / f"{name}_samples.txt").write_text("".join(f"{time:g}\n" for time in samples))
    arguments = [line.strip() for line in (folder / "model.plusargs").read_text().splitlines() if line.strip()]
    held = [f"+hold_branch={HELD_BRANCH}", f"+hold_ratio={hold_ratio:.8g}"] if hold_ratio is not None else []
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments, *pins, f"+supply={name}_supply.txt",
                               f"+samples={name}_samples.txt", *held],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the model's replay exited {done.returncode}; see {folder}/{name}.log")
    return measure.read_model_samples(folder / f"{name}.log")


def write_plusargs(folder, fitted):
    order = [f"branch{k}_na" for k in range(6)] + ["rr_na", "line_per_v", "vdd_min", "start_delay_us", "start_tau_us",
             "rdy_delay_us", "copy_gain", "rr_copy_gain", "window_lo", "window_hi", "supply_na", "window_na",
             "hold_gain", "pd_tau_us", "trim_step", "trim_bow"]
    missing = [name for name in order if name not in fitted or not math.isfinite(fitted[name])]
    if missing:
        raise MeasureError(f"no fit for {', '.join(missing)}")
    (Path(folder) / "model.plusargs").write_text("".join(f"+{name}={fitted[name]:.8g}\n" for name in order))


# SILICON ESTIMATE

def silicon_range(header, temp, currents, pairs):
    """Least and greatest branch current in silicon, each level corrected by its own Rx and Rc."""
    if len(currents) != len(pairs) or not currents:
        raise MeasureError(f"{len(currents)} levels of branch currents for {len(pairs)} of the resistor pair")
    files, params = measure.header_files(header)
    rs = measure.sheet_resistance(files, params)
    tc1, tc2, tnom = measure.body_coefficients(files, rs)
    factors = [measure.silicon_factor(tc1, tc2, tnom, temp, xhigh, other) for xhigh, other in pairs]
    low, high = measure.extremes(current * factor for row, factor in zip(currents, factors) for current in row)
    return low, high, {"rs": rs, "tc1": tc1, "tc2": tc2, "tnom": tnom, "factors": factors,
                       "ratio": [other / xhigh for xhigh, other in pairs]}


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    top = top_copy(folder)
    pair = measure.pair_probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "xtop.xcore")

    supply = supply_plan(vdd)
    check_points, check_windows = staircase(list(CHECK_LEVELS))
    observe, observe_text = observe_deck(f"alcbiastree model fit at {corner}: replicas and RR", top, vdd)
    decks = {
        "supply": staircase_deck(f"alcbiastree model fit at {corner}: supply staircase, start-up and fall", top,
                                 supply["points"], supply["points"][-1][0], pair),
        "check": staircase_deck(f"alcbiastree model check at {corner}: other supplies, branch 2 held", top,
                                check_points, check_points[-1][0], pair, held=True),
        "observe": observe_text,
        "window": deck_head(f"alcbiastree model fit at {corner}: window thresholds", top) + WINDOW_DECK,
    }
    trim, decks["trim"] = trim_deck(f"alcbiastree model fit at {corner}: trim codes and power-down", top, vdd)
    run_decks(folder, decks)

    fitted, supply_currents, supply_pairs = fit_supply_run(measure.read_table(folder / "supply" / "run.txt"), supply, pair)
    fitted |= fit_observe_run(measure.read_table(folder / "observe" / "run.txt"), observe, fitted["line_per_v"], vdd)
    fitted |= fit_window_run(measure.read_table(folder / "window" / "low.txt"), measure.read_table(folder / "window" / "high.txt"), vdd)
    trimmed = fit_trim_run(measure.read_table(folder / "trim" / "run.txt"), trim)
    fitted |= {name: trimmed[name] for name in ("pd_tau_us", "trim_step", "trim_bow")}
    write_plusargs(folder, fitted)
    for name, value in fitted.items():
        print(f"fitted {name}: {value:.6g}")
    print("trim gains: " + " ".join(f"code {code} {gain:.5g}" for code, gain in trimmed["trim_gains"].items()))

    # HELD-OUT CONDITIONS
    check_table = measure.read_table(folder / "check" / "run.txt")
    measure.covers(check_table["time"], check_points[-1][0] * 1e-6, "check run")
    check_voltages(check_table, ["v(vdd)", "v(rdy)"], max(CHECK_LEVELS), "check run")
    transistors = level_currents(check_table, check_windows, held=True)
    delivered = level_currents(check_table, check_windows[:1])[0][HELD_BRANCH]
    hold_ratio = transistors[0][HELD_BRANCH] / delivered
    print(f"held branch {HELD_BRANCH}: {100 * hold_ratio:.4g}% of its delivered current at {CHECK_LEVELS[0]} V")
    samples = run_model(folder, check_points, [stop for _, stop in check_windows], hold_ratio)
    if len(samples) != len(check_windows):
        raise MeasureError(f"{len(samples)} model samples for {len(check_windows)} windows")
    model_rows = [sample[1:7] for sample in samples]
    rows = measure.agreement_rows(list(CHECK_LEVELS), transistors, model_rows, HELD_BRANCH)
    measure.write_agreement(folder / "agreement.txt", rows)
    for level, row, model_row in zip(CHECK_LEVELS, transistors, model_rows):
        print(f"check {level} V: transistors " + " ".join(f"{value:.5g}" for value in row)
              + ", model " + " ".join(f"{value:.5g}" for value in model_row))

    low, high, kit = silicon_range(os.environ["SIGNOFF_HEADER"], temp, supply_currents, supply_pairs)
    print(f"resistor at {corner}: Rs {kit['rs']:.6g} ohm/sq, tc1 {kit['tc1']:.6g}, tc2 {kit['tc2']:.6g}, "
          f"tnom {kit['tnom']:.6g} C, Rc/Rx {min(kit['ratio']):.6g} to {max(kit['ratio']):.6g}, "
          f"branch factor {min(kit['factors']):.6g} to {max(kit['factors']):.6g} at {temp:g} C")

    # TRIM CODES HELD OUT
    trim_rows = []
    for code in CHECK_CODES:
        window_end = next(slot["window"][1] for slot in trim["slots"] if slot["code"] == code)
        sampled = run_model(folder, trim["supply"], [window_end], None, ("+pd=0", f"+trim={code}"), f"trim{code}")
        if len(sampled) != 1:
            raise MeasureError(f"{len(sampled)} model samples at trim code {code}")
        transistor_row, model_row = trimmed["checked"][code], sampled[0][1:7]
        trim_rows += [(code, k, theirs, ours, 100 * (ours / theirs - 1)) for k, (theirs, ours) in enumerate(zip(transistor_row, model_row))]
        print(f"check trim code {code}: transistors " + " ".join(f"{value:.5g}" for value in transistor_row)
              + ", model " + " ".join(f"{value:.5g}" for value in model_row))
    (folder / "trim_agreement.txt").write_text("code branch transistor_na model_na difference_pct\n" + "".join(
        f"{code} {k} {theirs:.4f} {ours:.4f} {difference:+.5f}\n" for code, k, theirs, ours, difference in trim_rows))

    error = measure.error_pct([row[4] for row in rows] + [row[3] for row in trim_rows],
                              [row[3] for row in rows] + [row[2] for row in trim_rows])
    print(f"error_pct = {error:.6g}")
    print(f"silicon_min_na = {low:.6g}")
    print(f"silicon_max_na = {high:.6g}")
    print(f"window_lo = {fitted['window_lo']:.6g}")
    print(f"window_hi = {fitted['window_hi']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        fail(str(error))
