"""Runs the model through one second of 50 Hz supply ripple and writes doc/ripple.rst (make ripple)."""
import re
import subprocess
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "ripple"
DOC = ROOT / "doc" / "ripple.rst"
SETTINGS = {"ripple_mv": 100, "ripple_hz": 50, "stop_ms": 1000, "start_ms": 500, "trace_us": 20}
SETTLED_MS = 100.0
FIT_COMMAND = "signoff sim signoff/alcbiastree.toml model --corner tt --samples 0"


def run(fit_folder):
    plusargs = Path(fit_folder) / "model.plusargs"
    if not plusargs.is_file():
        raise MeasureError(f"{plusargs} is missing; run the model bench at tt first")
    arguments = [line.strip() for line in plusargs.read_text().splitlines() if line.strip()]
    if not arguments or not all(argument.startswith("+") and "=" in argument for argument in arguments):
        raise MeasureError(f"{plusargs} is not a list of plusargs")

    WORK.mkdir(parents=True, exist_ok=True)
    binary = WORK / "ripple.vvp"
    sources = [ROOT / "model" / "alcbiastree.sv", ROOT / "rtl" / "alc_selftest.sv", ROOT / "benches" / "model" / "ripple.sv"]
    with open(WORK / "iverilog.log", "w") as log:
        subprocess.run(measure.iverilog_command(binary, sources), check=True,
                       stdout=log, stderr=subprocess.STDOUT)
    settings = [f"+{name}={value}" for name, value in SETTINGS.items()]
    with open(WORK / "ripple.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments, *settings], cwd=WORK, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"vvp exited {done.returncode}; see build/ripple/ripple.log")
    return arguments, measure.read_ripple_log(WORK / "ripple.log")


def summarise(arguments, record):
    fitted = {argument[1:].split("=")[0]: float(argument.split("=")[1]) for argument in arguments}
    times = [row[0] * 1e-3 for row in record["trace"]]
    branches = []
    for k in range(6):
        ppm, mean = measure.modulation_ppm(times, [row[2 + k] for row in record["trace"]], SETTLED_MS)
        branches.append((k, mean, ppm))
    expected = fitted["line_per_v"] * record["ripple_mv"] * 1e-3 * 1e6
    return {"fitted": fitted, "branches": branches, "expected_ppm": expected,
            "passed": record["pass"] == 0b111111, "commit": source_commit(), **record}


def source_commit():
    """The commit that the record is made from, and whether the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/ripple.*"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git could not be read)"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def paragraph(text):
    """Text filled to 78 columns, with every inline literal kept on one line."""
    text = re.sub(r"``[^`]+``", lambda literal: literal[0].replace(" ", "\0"), " ".join(text.split()))
    return textwrap.fill(text, width=78, break_long_words=False, break_on_hyphens=False).replace("\0", " ")


def write_doc(result):
    fitted = result["fitted"]
    rows = "\n".join(f"   * - {k}\n     - {mean:.2f}\n     - {ppm:.0f}" for k, mean, ppm in result["branches"])
    if result["passed"] and result["cycles"] >= 0:
        selftest = (f"All six pass bits were set {result['cycles']} clock cycles after the start pin rose, "
                    "and were still set at the end of the record.")
    else:
        selftest = f"The pass bits read {result['pass']:06b} at the end of the record, so the self-test failed."
    introduction = paragraph(f"""
        The real-number model carries the long supply-ripple record, which is far beyond what a
        transistor-level transient in CI can cover. We run it for {result['stop_ms']:g} ms with
        {result['ripple_mv']:g} mV peak to peak of {result['ripple_hz']:g} Hz sine ripple on VDD around
        1.8 V, after a 10 us ramp. The start pin rises once, at {result['start_ms']:g} ms, so one
        self-test runs inside the ripple.""")
    source = paragraph(f"""
        The model's parameters are those fitted at the typical corner by ``{FIT_COMMAND}``, with every
        analog cell simulated from its extracted layout. Every figure below is from
        the model, not from transistors. The record was made by ``make ripple`` on {result['commit']}.""")
    method = paragraph(f"""
        The swing of each delivered branch is taken from {SETTLED_MS:g} ms to the end of the record,
        peak to peak, in ppm of that branch's mean.""")
    expected = paragraph(f"""
        The fitted line slope of {fitted['line_per_v'] * 100:.4g} %/V predicts {result['expected_ppm']:.0f} ppm
        for this ripple. The model's branch follows VDD through its first-order lag of
        {fitted['start_tau_us']:.3g} us alone, which is far faster than 50 Hz, so the record should match
        that figure.""")
    text = f"""..
   Generated by benches/model/ripple.py through make ripple. Edit the script, not this file.

Supply ripple record
====================

{introduction}

{source}

Branch modulation
-----------------

{method}

.. list-table::
   :header-rows: 1

   * - Branch
     - Mean (nA)
     - Modulation (ppm peak to peak)
{rows}

{expected}

Self-test under ripple
----------------------

{paragraph(selftest)}

.. figure:: ripple.png

   VDD and branch 0 across the record. The dashed line marks the start pin.

Limits of the record
--------------------

- The model has no supply rejection beyond its static line slope, so it
  cannot show ripple that couples through the reference's capacitances.
- No transistor-level ripple run was made for this record.
"""
    DOC.write_text(text)


def write_failure(message):
    introduction = paragraph(f"""
        The real-number model carries the long supply-ripple record of {SETTINGS['stop_ms']} ms with
        {SETTINGS['ripple_mv']} mV peak to peak of {SETTINGS['ripple_hz']} Hz ripple on VDD around 1.8 V,
        with parameters fitted by ``{FIT_COMMAND}``.""")
    failed = paragraph(f"The last run of ``make ripple``, on {source_commit()}, failed, so there is no record. "
                       "The error was:")
    DOC.write_text(f"""..
   Generated by benches/model/ripple.py through make ripple. Edit the script, not this file.

Supply ripple record
====================

{introduction}

{failed}

.. code-block:: text

   {message}
""")


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: python3 benches/model/ripple.py FIT_FOLDER [FIT_EXIT_STATUS]", file=sys.stderr)
        return 2
    if len(sys.argv) == 3 and sys.argv[2] != "0":
        message = f"the model bench at tt exited {sys.argv[2]} (its output is in build/ripple/fit.log)"
        print(f"ripple record failed: {message}", file=sys.stderr)
        write_failure(message)
        return 1
    try:
        arguments, record = run(sys.argv[1])
        result = summarise(arguments, record)
    except (MeasureError, OSError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        message = str(error).replace(str(ROOT) + "/", "")
        print(f"ripple record failed: {message}", file=sys.stderr)
        write_failure(message)
        return 1
    write_doc(result)
    for k, mean, ppm in result["branches"]:
        print(f"branch {k}: {mean:.4f} nA, {ppm:.1f} ppm peak to peak")
    print(f"expected from the line slope: {result['expected_ppm']:.1f} ppm")
    print(f"pass bits {result['pass']:06b}, all set after {result['cycles']} cycles")
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
