# ----------------------------------------------------------------------------
# plots.py  datasheet plots from bench output
# ----------------------------------------------------------------------------
"""Small PNG plots for the datasheet, each from a named run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import figures, measure, weights  # noqa: E402


def rotation(table):
    """(codes, phase relative to code 0, error) of the function bench's octant codes."""
    phases, _ = figures.code_phases(table, figures.OCTANT_CODES, **figures.FUNCTION)
    errors = measure.code_errors_deg(phases, weights.STEP_DEG)
    codes = figures.OCTANT_CODES
    first = phases[codes[0]]
    return codes, [(phases[code] - first) % 360.0 for code in codes], [errors[code] for code in codes]


def phase(run_folder, output, label="whole circuit, tt, 14 GHz"):
    """Output phase against code, from the function bench's wave.txt below run_folder."""
    run_folder = Path(run_folder)
    waves = sorted(run_folder.glob("**/wave.txt"))
    if not waves:
        raise measure.MeasureError(f"{run_folder}: no wave.txt below it")
    codes, relative, errors = rotation(measure.read_table(waves[0]))
    for code, angle, error in zip(codes, relative, errors):
        print(f"code {code:2d}: phase {angle:7.2f} deg, error {error:+6.2f} deg")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(codes, relative, "o-", label=label)
    top.plot(codes, [code * weights.STEP_DEG for code in codes], "k:", label="ideal")
    top.set_ylabel("output phase (deg)")
    top.legend(fontsize=8)
    bottom.bar(codes, errors, width=3)
    bottom.axhline(0, color="k", linewidth=0.5)
    bottom.set_xlabel("phase code")
    bottom.set_ylabel("error (deg)")
    figure.suptitle(f"Function bench ({waves[0].parent.name})", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    plt.close(figure)
    print(f"wrote {output}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "phase":
        print("usage: python3 -m model.plots phase RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        phase(argv[1], argv[2])
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
