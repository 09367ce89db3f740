"""Writes the generated tables of this folder. Run from the project's root."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
FIRST, SLOT = 20e-6, 100e-6


def staircase(name, levels, stop=None, garble=None):
    """Branch 0 at each code's level from its slot's start, 2 us samples, settled within 10 us."""
    rows = []
    stop = FIRST + (len(levels) - 1) * SLOT if stop is None else stop
    step = 0
    while step * 2e-6 <= stop + 1e-12:
        time = step * 2e-6
        code = 0 if time < FIRST else min(len(levels) - 1, int((time - FIRST) / SLOT) + 1)
        start = 0.0 if code == 0 else FIRST + (code - 1) * SLOT
        previous = levels[max(code - 1, 0)]
        settle = min(1.0, (time - start) / 10e-6) if code else 1.0
        current = (previous + (levels[code] - previous) * settle) * 1e-9
        rows.append(f"{time:.9g} {current:.9g} 1.8")
        step += 1
    if garble is not None:
        rows[garble] = rows[garble].replace(" 1.8", " 1.8x")
    (HERE / name).write_text("time i(vb0) v(vdd)\n" + "\n".join(rows) + "\n")


# A 1.5% step of 250 nA from 190 nA at code 0: code 16 reads 250 nA
LINEAR = [190.0 + 3.75 * code for code in range(32)]
staircase("codes_linear.txt", LINEAR)

# Code 16 at 250 nA, 15 to 16 only half a step and 7 to 8 one and a half
UNEVEN = list(LINEAR)
for code in range(8, 32):
    UNEVEN[code] += 1.875
for code in range(16, 32):
    UNEVEN[code] -= 1.875
UNEVEN = [level - UNEVEN[16] + 250.0 for level in UNEVEN]
staircase("codes_uneven.txt", UNEVEN)

# The run stops halfway through code 31
staircase("codes_cut.txt", LINEAR, stop=FIRST + 30.5 * SLOT)

# A word where a number should be
staircase("codes_garbled.txt", LINEAR, garble=500)
