import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
CODES = 32
UNTRIMMED = 16
TARGET_NA = 250.0
STEP_SHARE = 0.015      # nominal step, 1.5% of the same part's branch 0 at code 16

# TIMELINE, IN US
# The run starts from an operating point at code 0 and steps the code once a slot. PB settles
# with a time constant of about 20 us, so each code is read over the last 5 us of a 100 us slot.
FIRST = 20.0
SLOT = 100.0
WINDOW = 5.0
EDGE = 0.005

# OPERATING POINT
# SU, the reference's diode node, runs at 0.43 to 0.45 V at code 0 at every corner; the state of
# a fraction of a nanoamp that source stepping can find puts it near 0.075 V.
RUNNING_SU = 0.2
# The transient searches its own operating point, which can be the zero-current state even where
# the op before it ran; branch 0 carries over 100 nA at code 0 at every corner when it runs.
RUNNING_NA = 25.0
# The ways to the operating point, tried in turn. Gmin stepping can land on a false point of
# res_xhigh_po, internal nodes tens of volts out; source stepping alone then finds the running
# one, but at two slow parts of 30 it found the state of a fraction of a nanoamp (the failure note
# on the start-up detector's dead state). A guess on the loop's own diode PL, which the shared
# guess leaves free, leads gmin stepping to the running point there. One slow part with the
# always-on RR unit needs the guess and source stepping together.
ATTEMPTS = [
    ("with gmin stepping", ""),
    ("without gmin stepping", ".option gminsteps=0"),
    ("with a guess on PL", ".nodeset v(xcore.pl)={vdd-1.07}"),
    ("with a guess on PL, without gmin stepping", ".nodeset v(xcore.pl)={vdd-1.07}\n.option gminsteps=0"),
]


def fail(message):
    print(f"trim search failed: {message}", file=sys.stderr)
    sys.exit(1)


# CODE DRIVERS

def bit_points(bit, vdd):
    """Breakpoints (us, V) of the inverter input that drives TRIM[bit], code 0 first, one code a slot."""
    level = vdd
    points = [(0.0, level)]
    for code in range(1, CODES):
        wanted = 0.0 if (code >> bit) & 1 else vdd
        if wanted != level:
            start = FIRST + (code - 1) * SLOT
            points += [(start, level), (start + EDGE, wanted)]
            level = wanted
    return points


def windows():
    """The read-out window (us) of each code, at the end of its slot."""
    return [(FIRST + code * SLOT - WINDOW, FIRST + code * SLOT) for code in range(CODES)]


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def pwl(points):
    return "PWL(" + " ".join(f"{number(time)}u {number(volts)}" for time, volts in points) + ")"


# DECK

FIXTURE = """
* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 2

* CORE, LINES AND RECEIVERS
XCORE vdd 0 pd trim0 trim1 trim2 trim3 trim4 rdy out0 out1 out2 out3 out4 out5 rr alc_core
XPDTIE 0 0 vdd vdd pd_high pd sky130_fd_sc_hd__conb_1
XRDY rdy 0 0 vdd vdd rdy_logic sky130_fd_sc_hd__buf_2
CRDY rdy_logic 0 5f
XRRLOWER rrmid rr 0 0 sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRUPPER rr rr rrmid 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL0 out0 far0 0 alc_line
XL1 out1 far1 0 alc_line
XL2 out2 far2 0 alc_line
XL3 out3 far3 0 alc_line
XL4 out4 far4 0 alc_line
XL5 out5 far5 0 alc_line
VB0 far0 in0 0
VB1 far1 in1 0
VB2 far2 in2 0
VB3 far3 in3 0
VB4 far4 in4 0
VB5 far5 in5 0
XRX0 in0 ret0 0 alc_receiver
XRX1 in1 ret1 0 alc_receiver
XRX2 in2 ret2 0 alc_receiver
XRX3 in3 ret3 0 alc_receiver
XRX4 in4 ret4 0 alc_receiver
XRX5 in5 ret5 0 alc_receiver

* CODE
* The tester's code reaches each pin through a standard inverter, as from the fuse logic.
"""


def deck(title, vdd, options=""):
    drivers = []
    for bit in range(5):
        drivers += [f"VCODE{bit} code{bit}_source 0 {pwl(bit_points(bit, vdd))}",
                    f"RCODE{bit} code{bit}_source code{bit} 1k",
                    f"XCODE{bit} code{bit} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__inv_1"]
    stop = FIRST + (CODES - 1) * SLOT
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "spice" / "alc_line.spice"}"',
        FIXTURE.format(vdd=number(vdd)),
        *drivers,
        "",
        f'.include "{ROOT / "benches" / "common" / "core_nodeset.spice"}"',
        options,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "echo trim-op-begin",
        "print all",
        "echo trim-op-end",
        f"tran 20u {number(stop)}u",
        "wrdata run.txt i(VB0) v(vdd) v(in0) v(trim0) v(trim4)",
        ".endc",
        ".end",
        "",
    ])


# RUNNING

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|singular matrix")


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = (folder / "run.log").read_text(errors="replace")
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        raise MeasureError(f"ngspice on {folder}/run.sp: exit {done.returncode}" + (f", '{found[0].strip()}'" if found else ""))
    return output


def operating_point(log, vdd):
    """Node voltages of the operating point; a false one of hundreds of volts fails the run."""
    # ngspice can write a note into the same line as an echo, so the markers are not anchored.
    found = re.search(r"(?s)trim-op-begin(.*?)trim-op-end", log)
    if not found:
        raise MeasureError("the run printed no operating point")
    values = {}
    for name, value in re.findall(r"(?m)^\s*([\w.#\[\]/]+) = (\S+)\s*$", found[1]):
        if "#branch" in name or name.startswith("@") or name in values:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"the operating point prints {name} = {value}") from None
    if len(values) < 10:
        raise MeasureError(f"the operating point printed {len(values)} node voltages")
    for name, volts in values.items():
        if not math.isfinite(volts) or not -0.1 <= volts <= vdd + 0.1:
            raise MeasureError(f"the operating point puts {name} at {volts:.4g} V, outside the rails")
    if "xcore.su" not in values:
        raise MeasureError("the operating point prints no xcore.su")
    if values["xcore.su"] < RUNNING_SU:
        raise MeasureError(f"the operating point puts xcore.su at {values['xcore.su']:.4g} V: the reference is not running")
    return values


def transient_start(table):
    """Branch 0 at the transient's first point, in nA; the zero-current state fails the run."""
    if "i(vb0)" not in table or not table["i(vb0)"]:
        raise MeasureError("no i(vb0) in the run's table")
    current = table["i(vb0)"][0] * 1e9
    if not math.isfinite(current) or current < RUNNING_NA:
        raise MeasureError(f"the transient starts with branch 0 at {current:.4g} nA: the reference is not running")
    return current


# SEARCH

def code_currents(table, spans):
    """Branch 0 into its local diode, in nA, averaged over each code's window."""
    for name in ("time", "i(vb0)"):
        if name not in table:
            raise MeasureError(f"no {name} in the run's table")
    if len(spans) != CODES:
        raise MeasureError(f"{len(spans)} windows for {CODES} codes")
    times = table["time"]
    measure.covers(times, spans[-1][1] * 1e-6, "trim run")
    return [measure.average(times, table["i(vb0)"], start * 1e-6, stop * 1e-6) * 1e9 for start, stop in spans]


def check_currents(currents):
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} branch currents for {CODES} codes")
    for code, current in enumerate(currents):
        if not math.isfinite(current) or not 10.0 < current < 2000.0:
            raise MeasureError(f"branch 0 reads {current!r} nA at code {code}")


def nearest(currents, target=TARGET_NA):
    """The code whose branch lies nearest the target, the lower code on a tie, and its error in %."""
    check_currents(currents)
    code = min(range(CODES), key=lambda index: (abs(currents[index] - target), index))
    return code, 100.0 * abs(currents[code] - target) / target


def step_ratios(currents, share=STEP_SHARE):
    """Each code's step to the next, over the nominal step: share times the untrimmed branch."""
    check_currents(currents)
    nominal = share * currents[UNTRIMMED]
    return [(later - earlier) / nominal for earlier, later in zip(currents, currents[1:])]


def write_codes(path, currents, ratios):
    lines = ["code branch_na step_ratio"]
    for code, current in enumerate(currents):
        lines.append(f"{code} {current:.6g} " + (f"{ratios[code]:.6g}" if code < len(ratios) else "-"))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"

    title = f"alcbiastree trim search at {corner}, seed {seed}: branch 0 at every code"
    # The transient starts from the operating point, so a refused point costs the whole run.
    for attempt, (way, options) in enumerate(ATTEMPTS):
        try:
            operating_point(simulate(folder, deck(title, vdd, options)), vdd)
            table = measure.read_table(folder / "run.txt")
            transient_start(table)
            break
        except MeasureError as error:
            if attempt == len(ATTEMPTS) - 1:
                raise
            print(f"run {way} refused ({error}); again {ATTEMPTS[attempt + 1][0]}")
    currents = code_currents(table, windows())
    code, error = nearest(currents)
    ratios = step_ratios(currents)
    write_codes(folder / "codes.txt", currents, ratios)

    print(f"untrimmed branch 0 at code {UNTRIMMED}: {currents[UNTRIMMED]:.6g} nA, nominal step "
          f"{STEP_SHARE * currents[UNTRIMMED]:.6g} nA")
    print("branch 0 by code: " + " ".join(f"{current:.5g}" for current in currents))
    print(f"trimmed to code {code}")
    print(f"trimmed_na = {currents[code]:.6g}")
    print(f"error_pct = {error:.6g}")
    print(f"step_min = {min(ratios):.6g}")
    print(f"step_max = {max(ratios):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        fail(str(error))
