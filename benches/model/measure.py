import ast
import math
import operator
import os
import re
from pathlib import Path

REFERENCE_VDD = 1.8


class MeasureError(Exception):
    pass


# TABLES

def iverilog_command(binary, sources, pdk_root=None):
    """Icarus command for the model with the sequencer, whose clock gate needs the kit's cell models."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    if not pdk_root or not all(model.is_file() for model in models):
        raise MeasureError(f"the cell Verilog models are missing under {cells}")
    return ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-l", str(models[0]), "-l", str(models[1]),
            "-o", str(binary), *map(str, sources)]


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(words)} values for {len(header)} columns")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {word}")
            columns[name].append(value)
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no column {name}")
    scale = columns[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {header[0]} goes backwards")
    return columns


def covers(times, stop, what):
    if times[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{what} ends at {times[-1]:.4g} s, before {stop:.4g} s")


# WAVEFORMS

def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside {times[0]:.4g} to {times[-1]:.4g} s")
    total = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue
        total += (right - left) * (at(times, values, left) + at(times, values, right)) / 2
    return total / (stop - start)


def at(times, values, time):
    """Value at a time, interpolated."""
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s lies outside {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


def crossing(times, values, level, rising=True, after=None, before=None, last=False):
    """Time at which the waveform crosses the level in the given direction, the first after 'after' or the last before 'before'."""
    found = None
    for index in range(len(times) - 1):
        if after is not None and times[index + 1] < after:
            continue
        if before is not None and times[index] > before:
            break
        first, second = values[index] - level, values[index + 1] - level
        if (first < 0 <= second) if rising else (first > 0 >= second):
            time = times[index] + (times[index + 1] - times[index]) * first / (first - second)
            if after is not None and time < after:
                continue
            if before is not None and time > before:
                break
            found = time
            if not last:
                break
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    return found


# FITS

def fit_line(volts, currents):
    """I0 and s of I0 (1 + s (VDD - 1.8)), least squares."""
    if len(volts) != len(currents) or len(volts) < 2 or len(set(volts)) < 2:
        raise MeasureError("a line needs two supplies or more")
    count = len(volts)
    mean_x = sum(volt - REFERENCE_VDD for volt in volts) / count
    mean_y = sum(currents) / count
    spread = sum((volt - REFERENCE_VDD - mean_x) ** 2 for volt in volts)
    slope = sum((volt - REFERENCE_VDD - mean_x) * (current - mean_y) for volt, current in zip(volts, currents)) / spread
    level = mean_y - slope * mean_x
    if level <= 0:
        raise MeasureError(f"branch current at {REFERENCE_VDD} V fits to {level:.4g}")
    return level, slope / level


def fit_start(times, fraction, start):
    """Delay after 'start' and time constant of a first-order rise, from its 10% and 90% points.

    The 90% point is the first after the start, and the 10% point the last before it, so that a
    kick from the supply ramp does not count as the rise."""
    rise90 = crossing(times, fraction, 0.9, after=start)
    rise10 = crossing(times, fraction, 0.1, after=start, before=rise90, last=True)
    tau = (rise90 - rise10) / math.log(9)
    delay = rise10 + tau * math.log(0.9) - start
    if tau <= 0 or delay < 0:
        raise MeasureError(f"start-up fits to a delay of {delay:.4g} s and a time constant of {tau:.4g} s")
    return delay, tau


def fit_trim(codes, gains, untrimmed=16):
    """Step a and bow b of g = 1 + a (code - 16) + b (code - 16)^2, least squares through the untrimmed code."""
    if len(codes) != len(gains) or len({code - untrimmed for code in codes} - {0}) < 2:
        raise MeasureError("a trim fit needs gains at two codes or more other than the untrimmed one")
    if any(gain <= 0 or not math.isfinite(gain) for gain in gains):
        raise MeasureError(f"a trim gain is not positive: {gains}")
    offsets = [code - untrimmed for code in codes]
    excess = [gain - 1 for gain in gains]
    s11 = sum(d ** 2 for d in offsets)
    s12 = sum(d ** 3 for d in offsets)
    s22 = sum(d ** 4 for d in offsets)
    t1 = sum(d * e for d, e in zip(offsets, excess))
    t2 = sum(d * d * e for d, e in zip(offsets, excess))
    determinant = s11 * s22 - s12 ** 2
    if determinant <= 0:
        raise MeasureError("the trim codes do not fix a step and a bow")
    step = (t1 * s22 - t2 * s12) / determinant
    bow = (s11 * t2 - s12 * t1) / determinant
    if step <= 0:
        raise MeasureError(f"the trim fits to a step of {step:.4g} a code")
    return step, bow


def fit_fall(times, fraction, start):
    """Time after 'start' at which a falling fraction first reaches 1/e."""
    return crossing(times, fraction, math.exp(-1), rising=False, after=start) - start


def ratio_at_trip(gate, ratio, output, half):
    """Observed current over RR where a comparator output rises through half supply."""
    level = [value - middle for value, middle in zip(output, half)]
    trip = crossing(gate, level, 0.0)
    return at(gate, ratio, trip)


# SILICON ESTIMATE

def subcircuit(text, name):
    """Lines of one .subckt block of a netlist, without continuations joined."""
    block, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif inside and head == ".ends":
            return block
        elif inside:
            block.append(line)
    raise MeasureError(f"the netlist has no complete subcircuit {name}")


def pair_probes(netlist, instance):
    """Vectors of the reference's nets NR and NC0 (Rx from NR to NC0, Rc from NC0 to VSS) in alc_core.

    An extracted core carries them as flat nets xref_nr and xref_nc0, a schematic core inside its
    XREF instance of alc_reference.
    """
    core = subcircuit(netlist, "alc_core")
    words = {word.lower() for line in core for word in line.split()}
    if {"xref_nr", "xref_nc0"} <= words:
        return f"v({instance}.xref_nr)", f"v({instance}.xref_nc0)"
    if any(line.split()[0].lower() == "xref" and line.split()[-1].lower() == "alc_reference" for line in core):
        reference = {word.lower() for line in subcircuit(netlist, "alc_reference") for word in line.split()}
        if {"nr", "nc0"} <= reference:
            return f"v({instance}.xref.nr)", f"v({instance}.xref.nc0)"
    raise MeasureError("alc_core has neither the extracted nets xref_nr and xref_nc0 nor an XREF with NR and NC0")


def silicon_factor(tc1, tc2, tnom, temp, xhigh, other):
    """Current set by the pair in silicon over the simulated one, with the body coefficient put back on the res_xhigh_po part.

    xhigh and other are the simulated resistances of the res_xhigh_po part and of the rest, or the
    voltages across them in the same run."""
    for name, value in (("res_xhigh_po part", xhigh), ("other part", other)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} of the pair reads {value!r}")
    delta = temp - tnom
    body = 1 + tc1 * delta + tc2 * delta * delta
    if body <= 0:
        raise MeasureError(f"resistor factor {body:.4g} at {temp} C")
    return (xhigh + other) / (xhigh * body + other)


def extremes(values):
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values), max(values)


# KIT FILES

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names=None):
    """A SPICE parameter expression of numbers, names and + - * / **."""
    names = {key.lower(): value for key, value in (names or {}).items()}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        raise MeasureError(f"can't evaluate {text!r}")

    try:
        return value(ast.parse(text.strip().strip("{}'"), mode="eval"))
    except SyntaxError:
        raise MeasureError(f"can't read {text!r}") from None


def header_files(header):
    """The kit files that a run's header includes, and its .param values."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header} is missing")
    text = header.read_text(errors="replace")
    files = [header.parent / name for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)]
    params = {name.lower(): float(value) for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    return files, params


def sheet_resistance(files, params, device="sky130_fd_pr__res_xhigh_po"):
    """The corner's sheet resistance of the device, from the kit's parameter file that the header includes."""
    pattern = re.compile(rf"(?im)^\.param\s+sw_{device}_rs\s*=\s*(\{{[^}}]*\}}|[^\s+]+)\s*(.*)$")
    found = [match for path in files if path.is_file() for match in pattern.finditer(path.read_text(errors="replace"))]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of sw_{device}_rs in the header's files")
    value, rest = found[0][1], found[0][2].strip()

    # The kit adds a Monte Carlo term, which is zero only with its switch off.
    if rest:
        if not re.fullmatch(r"(?i)\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*GAUSS\([^)]*\)", rest):
            raise MeasureError(f"can't read the rest of sw_{device}_rs: {rest!r}")
        if params.get("mc_pr_switch") != 0:
            raise MeasureError("the header does not turn MC_PR_SWITCH off, so the sheet resistance is a random draw")
    return evaluate(value, params)


def body_coefficients(files, rs, device="sky130_fd_pr__res_xhigh_po"):
    """tc1, tc2 and tnom of the device's body resistor model in the kit's model files."""
    for path in files:
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        block = re.search(rf"(?ims)^\.subckt\s+{device}\s.*?^\.ends\s+{device}\b", text)
        if not block:
            continue
        model = re.search(r"(?im)^\.model\s+resbody\s+r\s+(.*)$", block[0])
        if not model:
            raise MeasureError(f"{path}: {device} has no resbody model")
        words = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", model[1]))
        if not {"tc1", "tc2", "tnom"} <= words.keys():
            raise MeasureError(f"{path}: resbody lacks tc1, tc2 or tnom")
        names = {f"sw_{device}_rs": rs}
        return evaluate(words["tc1"], names), evaluate(words["tc2"], names), evaluate(words["tnom"], names)
    raise MeasureError(f"no file of the header defines {device}")


# MODEL OUTPUT

def read_model_samples(path):
    """Rows 'sample TIME_US OUT0 .. OUT5 TP IDD RDY' that the model's replay bench prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != "sample":
            continue
        if len(words) != 11:
            raise MeasureError(f"{path}, line {number}: {len(words) - 1} values for 10")
        values = finite_values(words[1:], path, number, line)
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    return rows


def finite_values(words, path, number, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}, line {number}: not a number") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}, line {number}: {line.strip()}")
    return values


def error_pct(model, transistors):
    """Largest difference of the model from the transistors, in % of the transistor value."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model values for {len(transistors)} transistor values")
    if any(value <= 0 for value in transistors):
        raise MeasureError("a transistor branch current is not positive")
    return max(100 * abs(ours / theirs - 1) for ours, theirs in zip(model, transistors))


AGREEMENT_COLUMNS = ("vdd_v", "branch", "held", "transistor_na", "model_na", "difference_pct")


def agreement_rows(levels, transistors, model, held_branch):
    """One row a supply and branch of the held-out check, model against transistors, by rising supply."""
    if len(levels) != len(transistors) or len(levels) != len(model) or not levels:
        raise MeasureError(f"{len(levels)} supplies, {len(transistors)} transistor rows, {len(model)} model rows")
    rows = []
    for volts, theirs, ours in zip(levels, transistors, model):
        if len(theirs) != 6 or len(ours) != 6:
            raise MeasureError(f"{len(theirs)} transistor and {len(ours)} model branches at {volts} V")
        for k in range(6):
            if theirs[k] <= 0:
                raise MeasureError(f"transistor branch {k} is {theirs[k]:.4g} nA at {volts} V")
            rows.append((volts, k, int(k == held_branch), theirs[k], ours[k], 100 * (ours[k] / theirs[k] - 1)))
    return sorted(rows)


def write_agreement(path, rows):
    lines = [" ".join(AGREEMENT_COLUMNS)]
    lines += [f"{volts:.3f} {k} {held} {theirs:.4f} {ours:.4f} {difference:+.5f}"
              for volts, k, held, theirs, ours, difference in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# RIPPLE RECORD

def read_ripple_log(path):
    """The setup, start, trace and done lines that the ripple bench prints."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    counts = {"setup": 5, "start": 1, "trace": 11, "done": 2}
    found = {"setup": [], "start": [], "trace": [], "done": []}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] not in counts:
            continue
        if len(words) != counts[words[0]] + 1:
            raise MeasureError(f"{path}, line {number}: {len(words) - 1} values for {counts[words[0]]}")
        values = finite_values(words[1:], path, number, line)
        found[words[0]].append(values)
    for name in ("setup", "start", "done"):
        if len(found[name]) != 1:
            raise MeasureError(f"{path}: {len(found[name])} {name} lines")
    if len(found["trace"]) < 2:
        raise MeasureError(f"{path} holds no trace")
    ripple_mv, ripple_hz, stop_ms, start_ms, trace_us = found["setup"][0]
    pass_bits, cycles = found["done"][0]
    return {
        "ripple_mv": ripple_mv, "ripple_hz": ripple_hz, "stop_ms": stop_ms, "start_ms": start_ms,
        "trace_us": trace_us, "started_us": found["start"][0][0], "pass": int(pass_bits), "cycles": int(cycles),
        "trace": found["trace"],
    }


def modulation_ppm(times, values, start):
    """Peak-to-peak swing of a waveform from 'start' on, in ppm of its mean there."""
    kept = [value for time, value in zip(times, values) if time >= start]
    if len(kept) < 2:
        raise MeasureError(f"fewer than two points after {start:.4g}")
    mean = sum(kept) / len(kept)
    if mean <= 0:
        raise MeasureError(f"mean {mean:.4g} is not positive")
    return (max(kept) - min(kept)) / mean * 1e6, mean
