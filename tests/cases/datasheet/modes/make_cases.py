# Writes the trim code tables of the datasheet's mode cases: two samples a
# corner, branch 0 rising 4 nA a code from a corner's own start, in the
# full run and in the run without a power-down row.
from pathlib import Path

HERE = Path(__file__).resolve().parent
STARTS = {"ss_cold": (180.0, 190.0), "tt": (200.0, 210.0), "ff_hot": (240.0, 250.0)}

for run, (corner, starts) in [(run, item) for run in ("run", "run_no_pd") for item in STARTS.items()]:
    for sample, start in enumerate(starts, 1):
        folder = HERE / run / "spec/trim" / f"{corner}_temp_27_sample_{sample}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["code branch_na step_ratio"]
        for code in range(32):
            lines.append(f"{code} {start + 4 * code:.6g} " + ("1" if code < 31 else "-"))
        (folder / "codes.txt").write_text("\n".join(lines) + "\n")

cut = HERE / "run_cut/spec/trim/tt_temp_27_sample_1"
cut.mkdir(parents=True, exist_ok=True)
(cut / "codes.txt").write_text("code branch_na step_ratio\n0 200 1\n1 204 1\n2 x 1\n")
