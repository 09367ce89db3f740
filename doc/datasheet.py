#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("ss_cold", "tt", "ff_hot")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Where each bench's figures come from
SOURCES = {
    "startup": "extracted core and receivers",
    "line": "extracted core and receivers",
    "mismatch": "extracted core and receivers",
    "gm": "extracted core and receivers",
    "testpin": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "top": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "testpin_copy": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "selftest_yield": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "top_start_high": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "selftest_low": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "selftest_high": "extracted core, receivers, mux and window, schematic cells, RTL in d_cosim",
    "ground": "extracted core and receivers",
    "window": "extracted window",
    "mux": "extracted mux, core, receivers and window",
    "logic_cosim": "schematic cells, RTL in d_cosim",
    "model": "model against the extracted core, receivers and window",
    "logic": "RTL and model in Icarus",
    "flow": "routed sequencer, OpenSTA with the kit's Liberty",
}


class DataError(Exception):
    pass


# READERS
def read_values(path):
    """Rows of signoff's values.csv: {row: [(where, value, unit)]}, in file order."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    rows = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: not a values table")
        for line in table:
            if len(line) != 5:
                raise DataError(f"{path}: garbled line {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise DataError(f"{path}: {line[0]} has no number ({line[2]!r})") from None
            rows.setdefault(line[0], []).append((line[1], value, line[3]))
    if not rows:
        raise DataError(f"{path}: no rows")
    return rows


def read_status(path):
    """Status words of signoff's table.md, by the row's text."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DataError(f"{path}: garbled line {line!r}")
        status[cells[0].replace(r"\|", "|")] = (cells[1], cells[7])
    return status


def read_printed(path):
    """Every 'name = number' line that an ngspice run printed: {name: [values in order]}."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            printed.setdefault(match[1].split(".")[-1], []).append(float(match[2]))
    return printed


def one_printed(printed, name, path):
    if name not in printed:
        raise DataError(f"{path}: {name} was not printed")
    return printed[name][-1]


def read_wrdata(path, count):
    """An ngspice wrdata file of count vectors on one scale: (scale, [vectors])."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    scale, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise DataError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if any(values[2 * index] != values[0] for index in range(count)):
            raise DataError(f"{path}:{number}: the vectors are not on one scale")
        scale.append(values[0])
        for index in range(count):
            vectors[index].append(values[2 * index + 1])
    if len(scale) < 2:
        raise DataError(f"{path}: no waveform")
    return scale, vectors


AGREEMENT = ["vdd_v", "branch", "held", "transistor_na", "model_na", "difference_pct"]


def read_agreement(path):
    """The model bench's agreement table: [(vdd, branch, held, transistor_na, model_na)]."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != AGREEMENT:
        raise DataError(f"{path}: not an agreement table")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(AGREEMENT):
            raise DataError(f"{path}:{number}: {len(words)} columns, expected {len(AGREEMENT)}")
        try:
            vdd, branch, held, transistor, model, _ = float(words[0]), int(words[1]), int(words[2]), *map(float, words[3:])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        points.append((vdd, branch, held, transistor, model))
    if not points:
        raise DataError(f"{path}: no rows")
    return points


def spread(rows, row, corner_order=CORNERS):
    """Least, typical and greatest value of a row: typical is the tt run's (or tt statistic's)."""
    if row not in rows:
        raise DataError(f"row {row} has no values")
    values = [value for _, value, _ in rows[row]]
    typical = [value for where, value, _ in rows[row] if where == "tt" or where.startswith("tt,")]
    return min(values), typical[0] if typical else None, max(values)


def sweep(rows, row, name):
    """Points of a row from a swept sim: [(swept value, other conditions, value)]."""
    points = []
    for where, value, _ in rows.get(row, []):
        conditions = dict(re.findall(r"(\w+)=(" + NUMBER + ")", where))
        if name not in conditions:
            continue
        swept = float(conditions.pop(name))
        points.append((swept, tuple(sorted(conditions.items())), value))
    if not points:
        raise DataError(f"row {row} has no points swept on {name}")
    swept = {point[0] for point in points}
    others = {point[1] for point in points}
    if len(points) != len(swept) * len(others):
        raise DataError(f"row {row}: {len(points)} points do not fill the grid of {len(swept)} by {len(others)}")
    return sorted(points)


# SILICON ESTIMATE
def silicon_sweep(folder):
    """silicon_na of every startup run in a swept sim's folder: {(temp, vdd): nA}.

    Each run's deck opens with signoff's line "* run at CORNER, VDD V, TEMP C", and its log holds the
    startup bench's silicon_na, branch 0 with res_xhigh_po's coefficient put back on Rx alone.
    """
    points = {}
    for deck in sorted(Path(folder).glob("*/run.sp")):
        first = deck.read_text(errors="replace").splitlines()[:1]
        match = re.fullmatch(rf"\* run at \w+, ({NUMBER}) V, ({NUMBER}) C", first[0].strip()) if first else None
        if not match:
            raise DataError(f"{deck}: no run line")
        key = (float(match[2]), float(match[1]))
        if key in points:
            raise DataError(f"{deck}: a second run at {key[0]} C and {key[1]} V")
        log = deck.with_name("run.log")
        points[key] = one_printed(read_printed(log), "silicon_na", log)
    if not points:
        raise DataError(f"{folder}: no swept runs")
    return points


# TABLE
def figure_table(config, rows, status, label):
    lines = [
        ".. Generated by doc/datasheet.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of {label}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - Limit",
        "     - Source",
        "     - Status",
    ]
    for spec in config["spec"]:
        about = spec.get("about", spec["name"])
        if about not in status:
            raise DataError(f"row {spec['name']} is not in the run's table")
        limit, word = status[about]
        bench = spec["figure"].split(".")[0]
        if spec["name"] in rows:
            least, typical, greatest = spread(rows, spec["name"])
            numbers = [f"{least:.4g}", "" if typical is None else f"{typical:.4g}", f"{greatest:.4g}"]
        else:
            numbers = ["", "", ""]
        lines += [f"   * - {about}", *[f"     - {cell}" for cell in numbers],
                  f"     - {spec.get('unit', '')}", f"     - {limit}", f"     - {SOURCES.get(bench, bench)}", f"     - {word}"]
    return "\n".join(lines) + "\n"


def pair(printed, name, path):
    """The two values that a bench printed under one name, +50 mV first."""
    values = printed.get(name, [])
    if len(values) != 2:
        raise DataError(f"{path}: expected two {name}, found {len(values)}")
    return values


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines


def estimates(run, sweeps, label):
    lines = [".. Generated by doc/datasheet.py from the runs named below; do not edit.", ""]

    # Ground shift
    body = []
    for corner in CORNERS:
        path = run / "spec/ground" / corner / "run.log"
        printed = read_printed(path)
        branch = pair(printed, "branch_change_pct", path)
        tail = pair(printed, "tail_change_pct", path)
        plain = pair(printed, "plain_change_pct", path)
        body.append([corner, *[f"{value:+.3g}" for value in (*tail, *plain)], f"{max(branch):.2g}"])
    lines += [f"Ground shift at the consumer, from the ground bench of {label}.", ""]
    lines += list_table(["Corner", "OTA tail, +50 mV (%)", "OTA tail, -50 mV (%)", "Plain mirror, +50 mV (%)",
                         "Plain mirror, -50 mV (%)", "Delivered branch, worst (%)"], body)

    # Noise
    body = []
    for corner in CORNERS:
        path = sweeps / "noise" / corner / "run.log"
        printed = read_printed(path)
        names = ["noise_rms_pa", "mos_rms_pa", "res_share_pct", "density_1hz_pa", "density_1khz_pa", "density_100khz_pa"]
        body.append([corner, *[f"{one_printed(printed, name, path):.3g}" for name in names]])
    lines += ["", f"Branch current noise, a .noise estimate from the noise bench on the extracted core and receivers, run by make datasheet after {label}.", ""]
    lines += list_table(["Corner", "1 Hz to 100 kHz (pA rms)", "Transistors and Rc (pA rms)", "Rx share (%)",
                         "1 Hz (pA/rtHz)", "1 kHz (pA/rtHz)", "100 kHz (pA/rtHz)"], body)

    # Idle logic power
    path = run / "spec/flow/tt/command.log"
    printed = read_printed(path)
    power = [one_printed(printed, name, path) for name in ("idle_leakage_nw", "idle_clock_nw", "idle_total_nw", "idle_supply_na")]
    analog = [value for where, value, _ in read_values(run / "spec/values.csv").get("supply_current", []) if where == "tt"]
    if len(analog) != 1:
        raise DataError("the run has no tt value of supply_current")
    lines += ["", f"Idle power of the routed sequencer, from the flow bench of {label} (Liberty tt_025C_1v80, routed parasitics).", ""]
    lines += list_table(["Leakage (nW)", "Clock (nW)", "Total (nW)", "At 1.8 V (nA)", "With the analog supply current at tt (nA)"],
                        [[f"{power[0]:.3g}", f"{power[1]:.3g}", f"{power[2]:.3g}", f"{power[3]:.3g}", f"{analog[0] + power[3]:.4g}"]])
    return "\n".join(lines) + "\n"


def read_codes(path):
    """Branch 0 by code from a trim run's codes.txt, 32 codes in order."""
    if not path.is_file():
        raise DataError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["code", "branch_na", "step_ratio"]:
        raise DataError(f"{path}: not a trim code table")
    currents = []
    for line in lines[1:]:
        words = line.split()
        try:
            code, current = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise DataError(f"{path}: garbled line {line!r}") from None
        if code != len(currents) or not math.isfinite(current):
            raise DataError(f"{path}: code {code} out of order or without a current")
        currents.append(current)
    if len(currents) != 32:
        raise DataError(f"{path}: {len(currents)} codes for 32")
    return currents


def trim_codes(run, corner):
    """Every sample's branch 0 by code at one corner, from the trim bench at 27 C."""
    folders = sorted((run / "spec/trim").glob(f"{corner}_temp_27_sample_*"))
    if not folders:
        raise DataError(f"no trim runs at {corner} under {run / 'spec/trim'}")
    return [read_codes(folder / "codes.txt") for folder in folders]


def corner_row(rows, corner, names):
    """A table row of one corner: its name, then each row's single value there, formatted."""
    row = [corner]
    for name, _, form in names:
        found = [value for where, value, _ in rows.get(name, []) if where == corner]
        if len(found) != 1:
            raise DataError(f"the run has {len(found)} values of {name} at {corner}")
        row.append(form.format(found[0]))
    return row


def modes(run, label):
    lines = [".. Generated by doc/datasheet.py from the runs named below; do not edit.", ""]

    # Trim
    samples = {corner: trim_codes(run, corner) for corner in CORNERS}
    body = []
    for code in range(32):
        row = [str(code)]
        for corner in CORNERS:
            values = [currents[code] for currents in samples[corner]]
            row.append(f"{sum(values) / len(values):.1f} ({min(values):.1f} to {max(values):.1f})")
        body.append(row)
    counts = ", ".join(f"{len(samples[corner])} at {corner}" for corner in CORNERS)
    lines += [f"Branch 0 by trim code at 27 C, mean and range over the mismatch samples ({counts}), "
              f"from the trim bench of {label} on the extracted core.", ""]
    lines += list_table(["Code", *[f"{corner} (nA)" for corner in CORNERS]], body)

    # Power-down
    rows = read_values(run / "spec/values.csv")
    names = [("pd_supply", "Supply, analog part (nA)", "{:.3g}"), ("pd_branch", "Each branch (nA)", "{:.2g}"),
             ("pd_release", "Release to 10% (us)", "{:.1f}"), ("pd_release_peak", "Peak after release (%)", "{:.1f}")]
    body = []
    for corner in CORNERS:
        row = corner_row(rows, corner, names)
        body.append(row)
    lines += ["", f"Power-down, from the powerdown bench of {label} (extracted core, receivers, mux and window).", ""]
    lines += list_table(["Corner", *[heading for _, heading, _ in names]], body)

    path = run / "spec/flow/tt/command.log"
    printed = read_printed(path)
    leakage = [one_printed(printed, name, path) for name in
               ("down_leakage_cold_na", "down_leakage_70c_na", "down_leakage_hot_na")]
    lines += ["", f"Sequencer leakage in power-down (reset held, clock stopped), from the flow bench of {label}: "
              "the power report of the routed sequencer (OpenROAD) at the kit's ff_n40C_1v95 and ff_100C_1v95 Liberty "
              "corners, and at 70 C by log-linear interpolation between them. The sequencer's supply is the "
              "analog supply, so this adds to the analog part's power-down current.", ""]
    lines += list_table(["ff, -40 C, 1.95 V (nA)", "ff, 70 C, 1.95 V, interpolated (nA)", "ff, 100 C, 1.95 V (nA)"],
                        [[f"{value:.3g}" for value in leakage]])
    return "\n".join(lines) + "\n"


def disturbances(run, label):
    """Disturbance table: each corner's self-test and supply-step figures, the mux's run supply and the start-up."""
    rows = read_values(run / "spec/values.csv")
    names = [("background_dip", "Background dip, 2 us averages (%)", "{:.3g}"),
             ("supply_step_small", "50 mV supply step (%)", "{:.3g}"),
             ("supply_step_full", "1.62 V to 1.98 V step (%)", "{:.3g}"),
             ("startup_time", "Start-up (us)", "{:.1f}")]
    body = []
    for corner in CORNERS:
        row = corner_row(rows, corner, names)
        path = run / "spec/mux" / corner / "run.log"
        row.append(f"{one_printed(read_printed(path), 'run_supply_na', path):.0f}")
        body.append(row)
    lines = [".. Generated by doc/datasheet.py from the runs named below; do not edit.", ""]
    lines += [f"Disturbances, from {label}. The background dip comes from the top bench (extracted core, "
              "receivers, mux and window, schematic cells, RTL in d_cosim), the supply steps from the supply_step "
              "bench and the start-up from the startup bench (extracted core and receivers), and the mux's supply "
              "during a slot, with five lines held, from the mux bench (extracted mux, core, receivers and "
              "window).", ""]
    lines += list_table(["Corner", *[heading for _, heading, _ in names], "Mux supply during a slot (nA)"], body)
    return "\n".join(lines) + "\n"


def load_config(path):
    config = tomllib.loads(path.read_text())
    included = tomllib.loads((path.parent.parent / config["include"]).read_text())
    config["spec"] = included.get("spec", []) + config.get("spec", [])
    return config


# CURVES
def curves(run, sweeps, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 110})
    colours = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / f"datasheet_{name}.png", metadata={"Description": "Generated by doc/datasheet.py"})
        plt.close(figure)
        print(f"wrote doc/datasheet_{name}.png")

    # Branch current against temperature and supply
    swept = read_values(sweeps / "branch_sweep.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 2.6))
    by_temp = sweep(swept, "branch_current", "temp")
    silicon = silicon_sweep(sweeps / "branch_sweep_runs")
    for vdd in sorted({dict(rest)["vdd"] for _, rest, _ in by_temp}, key=float):
        points = [(temp, value) for temp, rest, value in by_temp if dict(rest)["vdd"] == vdd]
        temps, values = zip(*points)
        left.plot(temps, values, marker="o", ms=3, label=f"{float(vdd):.2f} V simulated")
        if math.isclose(float(vdd), 1.8):
            estimate = [silicon.get((temp, 1.8)) for temp in temps]
            if None in estimate:
                raise DataError("the swept runs lack a silicon estimate at 1.8 V")
            left.plot(temps, estimate, "k--", label="1.80 V silicon estimate")
    left.set(xlabel="temperature (C)", ylabel="branch current (nA)", title="tt, extracted core")
    left.legend(fontsize=6)
    by_vdd = sweep(swept, "branch_current", "vdd")
    for temp in sorted({dict(rest)["temp"] for _, rest, _ in by_vdd}, key=float):
        points = [(vdd, value) for vdd, rest, value in by_vdd if dict(rest)["temp"] == temp]
        right.plot(*zip(*points), marker="o", ms=3, label=f"{float(temp):.0f} C")
    right.set(xlabel="VDD (V)", ylabel="branch current (nA)", title="tt, extracted core")
    right.legend(fontsize=6)
    save(figure, "branch")

    # Start-up
    figure, axis = plt.subplots(figsize=(6.4, 2.6))
    for corner in CORNERS:
        time, branches = read_wrdata(run / "spec/startup" / corner / "startup_branches.txt", 6)
        for index, branch in enumerate(branches):
            axis.plot([t * 1e6 for t in time], [i * 1e9 for i in branch], color=colours[corner], lw=0.8,
                      label=corner if index == 0 else None)
    axis.set(xlabel="time after the supply ramp starts (us)", ylabel="branch current (nA)", xlim=(0, 600),
             title="six branches, 10 us supply ramp")
    axis.legend(fontsize=6)
    save(figure, "startup")

    # Chip-to-chip spread
    samples = sorted((run / "spec/mismatch").glob("tt_sample_*/run.log"))
    if len(samples) < 2:
        raise DataError("no mismatch samples of the branch current")
    branch = [one_printed(read_printed(path), "branch_na", path) for path in samples]
    figure, axis = plt.subplots(figsize=(3.2, 2.4))
    axis.hist(branch, bins=10, color="tab:green")
    axis.set(xlabel="branch 0 current (nA)", ylabel="samples", title=f"tt, {len(branch)} mismatch samples")
    save(figure, "spread")

    # Test-pin copy error
    figure, axis = plt.subplots(figsize=(3.2, 2.4))
    for offset, corner in enumerate(CORNERS):
        path = run / "spec/testpin" / corner / "run.log"
        errors = read_printed(path).get("error_pct", [])
        if len(errors) != 6:
            raise DataError(f"{path}: expected six error_pct, found {len(errors)}")
        axis.bar([index + 0.25 * (offset - 1) for index in range(6)], errors, width=0.25, color=colours[corner], label=corner)
    axis.set(xlabel="branch", ylabel="|TP - branch| / branch (%)", title="test-pin copy at 0.9 V")
    axis.legend(fontsize=6)
    save(figure, "testpin")

    # Window trip points
    figure, axis = plt.subplots(figsize=(3.2, 2.4))
    for corner in CORNERS:
        _, (ratio, low, high) = read_wrdata(run / "spec/window" / corner / "window_transfer.txt", 3)
        axis.plot(ratio, low, color=colours[corner], lw=0.8, label=corner)
        axis.plot(ratio, high, color=colours[corner], lw=0.8, ls="--")
    for level in (6 / 7, 8 / 7):
        axis.axvspan(level * 0.97, level * 1.03, color="0.9")
    axis.set(xlabel="observed current / RR", ylabel="output (V)", xlim=(0.7, 1.3), title="ABOVE_LO (solid), ABOVE_HI (dashed)")
    axis.legend(fontsize=6)
    save(figure, "window")

    # Self-test timing
    time, signals = read_wrdata(run / "spec/top/tt/selftest_timing.txt", 19)
    names = ["start", "rdy", *[f"sel{index}" for index in range(7)], "tpen", "cmpen", "above_lo", "above_hi",
             *[f"pass{index}" for index in range(6)]]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for index, (name, signal) in enumerate(zip(names, signals)):
        level = len(names) - 1 - index
        axis.plot([t * 1e6 for t in time], [level + 0.8 * v / max(max(signal), 1e-3) for v in signal], lw=0.7, color="k")
        axis.text(495, level + 0.2, name, ha="right", fontsize=6)
    axis.set(xlabel="time (us)", yticks=[], xlim=(500, 1200), title="self-test at tt, start rising at 520 us, 100 kHz clock")
    save(figure, "selftest")

    # Model against transistors
    figure, axis = plt.subplots(figsize=(3.2, 2.4))
    for corner in CORNERS:
        points = read_agreement(run / "spec/model" / corner / "agreement.txt")
        for held, marker in ((0, "o"), (1, "s")):
            chosen = sorted((vdd, transistor, model) for vdd, branch, is_held, transistor, model in points
                            if is_held == held and branch == min(b for _, b, h, _, _ in points if h == held))
            if not chosen:
                raise DataError(f"{corner}: the agreement table has no {'held' if held else 'free'} branch")
            vdd, transistor, model = zip(*chosen)
            axis.plot(vdd, transistor, marker, ms=4, mfc="none", color=colours[corner],
                      label=f"{corner} transistors" if not held else None)
            axis.plot(vdd, model, "-", lw=0.8, color=colours[corner])
    axis.set(xlabel="VDD (V)", ylabel="branch current (nA)", title="model (lines), held branch (squares)")
    axis.legend(fontsize=6)
    save(figure, "model")

    # Noise
    figure, axis = plt.subplots(figsize=(3.2, 2.4))
    frequencies = [1, 10, 100, 1e3, 1e4, 1e5]
    keys = ["1hz", "10hz", "100hz", "1khz", "10khz", "100khz"]
    for corner in CORNERS:
        path = sweeps / "noise" / corner / "run.log"
        printed = read_printed(path)
        density = [one_printed(printed, f"density_{key}_pa", path) for key in keys]
        axis.loglog(frequencies, density, marker="o", ms=3, color=colours[corner], label=corner)
    axis.set(xlabel="frequency (Hz)", ylabel="pA/sqrt(Hz)", title="branch current noise (.noise estimate)")
    axis.legend(fontsize=6)
    save(figure, "noise")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/alcbiastree"))
    parser.add_argument("--sweeps", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--label", required=True, help="the run, for the table's first line")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--table-only", action="store_true")
    args = parser.parse_args()
    try:
        config = load_config(Path("signoff/alcbiastree.toml"))
        rows = read_values(args.run / "spec/values.csv")
        status = read_status(args.run / "spec/table.md")
        (args.out / "datasheet_figures.rst").write_text(figure_table(config, rows, status, args.label))
        print("wrote doc/datasheet_figures.rst")
        if not args.table_only:
            (args.out / "datasheet_estimates.rst").write_text(estimates(args.run, args.sweeps, args.label))
            print("wrote doc/datasheet_estimates.rst")
            (args.out / "datasheet_modes.rst").write_text(modes(args.run, args.label))
            print("wrote doc/datasheet_modes.rst")
            (args.out / "datasheet_disturbances.rst").write_text(disturbances(args.run, args.label))
            print("wrote doc/datasheet_disturbances.rst")
            curves(args.run, args.sweeps, args.out)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
