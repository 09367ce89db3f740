"""Writes the generated tables of this folder. Run from the project's root."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# LINES
# I0 = 240 nA, s = +0.02 and -0.05 per volt
for name, slope in (("line_rising.txt", 0.02), ("line_falling.txt", -0.05)):
    write(name, ["vdd", "branch_na"], [(volts, 240 * (1 + slope * (volts - 1.8))) for volts in (1.62, 1.8, 1.98)])

# START-UP
# Supply good at 10 us, 30 us delay, 20 us time constant, 1 us samples to 200 us.
# A kick from the supply ramp reaches 15% at 12 us and is gone by 14 us.
rows = []
for step in range(201):
    time = step * 1e-6
    fraction = 1 - math.exp(-(time - 40e-6) / 20e-6) if time > 40e-6 else 0.0
    if step == 12:
        fraction = 0.15
    rows.append((time, fraction))
write("startup.txt", ["time", "fraction"], rows)

# WINDOW TRIP
# The gate sweeps 0.5 to 0.6 V in 1 mV steps and the ratio runs 0.80 to 0.92 with it.
# The output reads high for the first rows, as an unsettled comparator does, falls,
# and rises through half supply at a ratio of 0.86.
rows = []
for step in range(101):
    gate = 0.5 + step * 1e-3
    ratio = 0.80 + 0.12 * step / 100
    if step < 5:
        output = 1.8
    elif step == 5:
        output = 0.0
    else:
        output = min(1.8, max(0.0, 0.9 + (ratio - 0.86) * 1.8 / 0.0024))
    rows.append((gate, ratio, output, 0.9))
write("trip.txt", ["v-sweep", "ratio", "v(above_lo)", "v(half)"], rows)

# RIPPLE LOG
# Two 50 Hz periods after 2 ms of start-up, 0.5 ms samples. Branch 0 swings by
# +-0.1% of 250 nA (2000 ppm peak to peak) and branch 3 by +-0.2% (4000 ppm).
lines = ["setup 100.000000 50.000000 42.000000 20.000000 500.000000", "start 20000.000"]
for step in range(85):
    time_us = step * 500.0
    vdd = 1.8 + 0.05 * math.sin(2 * math.pi * 50 * (time_us - 2000) * 1e-6) if time_us >= 2000 else 1.8
    swing = math.sin(2 * math.pi * 50 * (time_us - 2000) * 1e-6)
    branches = [250 * (1 + depth * swing) if time_us >= 2000 else 0.0 for depth in (1e-3, 1e-3, 1e-3, 2e-3, 1e-3, 1e-3)]
    lines.append(f"trace {time_us:.3f} {vdd:.6f} " + " ".join(f"{value:.6f}" for value in branches) + " 160.000000 1 0")
lines.append("done 63 57")
(HERE / "ripple_known.log").write_text("\n".join(lines) + "\n")

# BROKEN RIPPLE LOGS
# One with no done line, one with a trace line a value short.
(HERE / "ripple_no_done.log").write_text("\n".join(lines[:-1]) + "\n")
short = list(lines)
short[19] = short[19].rsplit(" ", 1)[0]
(HERE / "ripple_short_trace.log").write_text("\n".join(short) + "\n")

# HELD BRANCH
# 10 us of steady branches at 250 nA, except branch 2 at 250 nA delivered of
# which the hold takes 80 nA, and branch 4 at 240 nA.
rows = []
for step in range(11):
    branches = [250e-9, 250e-9, 250e-9, 250e-9, 240e-9, 250e-9]
    rows.append((step * 1e-6, *branches, 80e-9))
write("held_levels.txt", ["time"] + [f"i(vb{k})" for k in range(6)] + ["i(vhold)"], rows)
write("held_no_hold.txt", ["time"] + [f"i(vb{k})" for k in range(6)], [row[:-1] for row in rows])

# RESISTOR PAIR
# 10 us of steady reference nodes: NR at 36.8 mV over NC0 at 26.8 mV up to 5 us,
# then NR at 50 mV over NC0 at 20 mV, so Rx reads 10 then 30 mV and Rc 26.8 then 20 mV.
top, middle = "v(xtop.xcore.xref.nr)", "v(xtop.xcore.xref.nc0)"
rows = [(step * 1e-6, 36.8e-3 if step <= 5 else 50e-3, 26.8e-3 if step <= 5 else 20e-3) for step in range(11)]
write("pair_levels.txt", ["time", top, middle], rows)
write("pair_no_middle.txt", ["time", top], [row[:2] for row in rows])
