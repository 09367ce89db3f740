#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

STAGES = Path("sky130hd/alc_selftest/base")
CORNERS = ("slow", "fast")
STOCK_ROUTE_ITERATIONS = 64
FINISH_COUNTS = (
    "max slew violation count",
    "max fanout violation count",
    "max cap violation count",
    "setup violation count",
    "hold violation count",
)
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80"
TYPICAL_VDD = 1.8
FAST_COLD_LIBERTY = "sky130_fd_sc_hd__ff_n40C_1v95"
FAST_HOT_LIBERTY = "sky130_fd_sc_hd__ff_100C_1v95"
FAST_VDD = 1.95
COLD_C, HOT_C, WARM_C = -40.0, 100.0, 70.0


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: cannot read {text!r}") from None
    # OpenSTA reports a slack without any path as about 1e30.
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise ReportError(f"{what}: no finite value ({text})")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: cannot read {text!r}")
    return int(text)


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# FLOW STATUS
def check_finished(log):
    if "Command exited with non-zero status" in log or "Elapsed time:" not in log:
        raise ReportError("final report stage of the flow did not finish")


# SLACK
def constraint_warnings(text):
    found = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not found:
        raise ReportError("6_corners.rpt: no check_setup section")
    warnings = [line.strip() for line in found.group(1).splitlines() if line.strip()]
    if warnings:
        raise ReportError(f"6_corners.rpt: {warnings[0]}")


def corner_slacks(text):
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise ReportError("6_corners.rpt: time unit is not 1ns")
    constraint_warnings(text)
    pieces = re.split(r"^corner (\S+)\s*$", text, flags=re.M)
    slacks = {}
    for name, body in zip(pieces[1::2], pieces[2::2]):
        if name in slacks:
            raise ReportError(f"6_corners.rpt: corner {name} twice")
        setup = single(r"^worst slack max(.*)$", body, f"corner {name} setup slack")
        hold = single(r"^worst slack min(.*)$", body, f"corner {name} hold slack")
        slacks[name] = (
            number(setup.strip(), f"corner {name} setup slack"),
            number(hold.strip(), f"corner {name} hold slack"),
        )
    for name in CORNERS:
        if name not in slacks:
            raise ReportError(f"6_corners.rpt: corner {name} missing")
    setup = min(slacks[name][0] for name in CORNERS)
    hold = min(slacks[name][1] for name in CORNERS)
    return setup, hold


# ROUTING
def route_violations(log, drc_report):
    runs = log.split("[INFO DRT-0194] Start detail routing.")
    if len(runs) < 2:
        raise ReportError("5_2_route.log: no detailed routing")
    last = runs[-1]
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (.*)$", last, re.M)
    if not counts:
        raise ReportError("5_2_route.log: no routing iteration")
    left = count(counts[-1].strip().rstrip("."), "5_2_route.log violations")
    finished = last.rfind("[INFO DRT-0198] Complete detail routing.")
    if finished < last.rfind("Number of violations"):
        raise ReportError("5_2_route.log: detailed routing did not complete")

    # Violations left before the stock iteration budget ran out mean that the
    # router was cut short, so the count is not the route's own.
    iterations = len(re.findall(r"\[INFO DRT-0195\] Start \d+\w* .*iteration", last))
    if left and iterations < STOCK_ROUTE_ITERATIONS:
        raise ReportError(
            f"5_2_route.log: router stopped early after {iterations} iterations"
            f" with {left} violations left")

    listed = len(re.findall(r"^violation type:", drc_report, re.M))
    if listed != left:
        raise ReportError(
            f"5_route_drc.rpt lists {listed} violations, 5_2_route.log ends with {left}")
    return left


def antenna_violations(log):
    finished = log.rfind("[INFO DRT-0198] Complete detail routing.")
    after = log[finished:] if finished >= 0 else ""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations(?: in \d+ nets)?\.", after)
    if not nets:
        raise ReportError("5_2_route.log: no antenna check after routing")
    return count(nets[-1], "antenna net violations")


def finish_violations(text):
    total = 0
    for name in FINISH_COUNTS:
        total += count(single(rf"^{name} (.*)$", text, f"6_finish.rpt {name}").strip(), name)
    return total


# IDLE AND POWER-DOWN POWER
def power_total(text, name, liberty):
    """Internal, switching, leakage and total power of an OpenSTA report, in W."""
    if not re.search(rf"^liberty {liberty}\s*$", text, re.M):
        raise ReportError(f"{name}: not at {liberty}")
    if "Power (Watts)" not in text:
        raise ReportError(f"{name}: no power table")
    row = single(r"^Total\s+(.*)$", text, f"{name} total")
    fields = row.split()
    if len(fields) != 5:
        raise ReportError(f"{name}: cannot read total row {row!r}")
    internal, switching, leakage, total = (number(field, f"{name} total") for field in fields[:4])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
        raise ReportError(f"{name}: total row does not add up")
    return internal, switching, leakage, total


def idle_power(text):
    internal, switching, leakage, total = power_total(text, "6_idle_power.rpt", TYPICAL_LIBERTY)
    return {
        "idle_leakage_nw": leakage * 1e9,
        "idle_clock_nw": (internal + switching) * 1e9,
        "idle_total_nw": total * 1e9,
        "idle_supply_na": total * 1e9 / TYPICAL_VDD,
    }


def down_power(cold_text, hot_text):
    """Power-down leakage at both fast corners, and at 70 C on a line through
    their logarithms, as subthreshold leakage grows exponentially with
    temperature."""
    cold = power_total(cold_text, "6_down_cold_power.rpt", FAST_COLD_LIBERTY)[2]
    hot = power_total(hot_text, "6_down_hot_power.rpt", FAST_HOT_LIBERTY)[2]
    if cold <= 0 or hot <= 0:
        raise ReportError("power-down leakage is not positive")
    if hot < cold:
        raise ReportError("power-down leakage falls with temperature")
    warm = cold * (hot / cold) ** ((WARM_C - COLD_C) / (HOT_C - COLD_C))
    return {
        "down_leakage_cold_na": cold * 1e9 / FAST_VDD,
        "down_leakage_hot_na": hot * 1e9 / FAST_VDD,
        "down_leakage_70c_na": warm * 1e9 / FAST_VDD,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run")
    parser.add_argument("work", type=Path, help="work folder of flow/run.sh")
    work = parser.parse_args(arguments).work
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES

    try:
        check_finished(read(logs / "6_report.log"))
        setup, hold = corner_slacks(read(reports / "6_corners.rpt"))
        route_log = read(logs / "5_2_route.log")
        violations = (
            route_violations(route_log, read(reports / "5_route_drc.rpt"))
            + antenna_violations(route_log)
            + finish_violations(read(reports / "6_finish.rpt")))
        power = idle_power(read(reports / "6_idle_power.rpt"))
        power.update(down_power(read(reports / "6_down_cold_power.rpt"),
                                read(reports / "6_down_hot_power.rpt")))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    for name, value in power.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
