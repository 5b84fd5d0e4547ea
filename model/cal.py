"""Calibration yield: the trim search over many draws of the mismatch that make mc records.

usage: cal.py SYSTEM_CSV DAC_CSV COMPARATOR_CSV OUT_TXT OUT_PNG
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402
import trim  # noqa: E402

DRAWS = 10000
SEED = 1
LIMIT_UA = 1.5
HALF_UNIT_UA = 0.3125
DUMMY_KOHM = 20.0


def corner_inputs(system, dac, comparator, corner):
    own = [row for row in system if row["corner"] == corner]
    pretrim = np.array([row["idc_pre_signed_ua"] for row in own])
    shift = np.array([row["idc_signed_ua"] - row["idc_dummy_signed_ua"] for row in own])

    tables = {}
    for row in dac:
        if row["corner"] == corner:
            tables.setdefault(row["sample"], {})[row["code"]] = row["iout_ua"]
    curves = []
    for sample, table in sorted(tables.items()):
        if sorted(table) != list(range(64)):
            raise records.RecordError(f"DAC sample {sample} at {corner} lacks some of the 64 codes")
        curves.append([table[code] for code in range(64)])
    offsets = np.array([row["offset_mv"] for row in comparator if row["corner"] == corner])
    if len(pretrim) < 2 or not curves or len(offsets) < 2:
        raise records.RecordError(f"{corner}: the records hold too few samples for the draws")
    return pretrim, shift, np.array(curves), offsets


def draw(pretrim, shift, curves, offsets, rng, count=DRAWS):
    """Pre-trim current, shift and comparator offset from normal fits, a DAC curve from the samples."""
    before = rng.normal(pretrim.mean(), pretrim.std(ddof=1), count)
    moved = rng.normal(shift.mean(), shift.std(ddof=1), count)
    offset_ua = rng.normal(offsets.mean(), offsets.std(ddof=1), count) / DUMMY_KOHM
    picks = rng.integers(0, len(curves), count)
    after = np.empty(count)
    codes = np.empty(count, dtype=int)
    for k in range(count):
        curve = curves[picks[k]]
        codes[k] = trim.search(before[k], curve, offset_ua[k], HALF_UNIT_UA)
        after[k] = trim.drive_current(before[k], curve, codes[k], moved[k])
    return before, after, codes


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    system_path, dac_path, comparator_path, text_path, picture_path = argv[1:]
    try:
        system = records.read(system_path, records.SYSTEM)
        dac = records.read(dac_path, records.DAC)
        comparator = records.read(comparator_path, records.COMPARATOR)
        corners = sorted({row["corner"] for row in system})
        rng = np.random.default_rng(SEED)
        results = {corner: draw(*corner_inputs(system, dac, comparator, corner), rng) for corner in corners}
    except (records.RecordError, ValueError) as error:
        print(f"cal.py: {error}", file=sys.stderr)
        return 1

    lines = ["Calibration yield, written by model/cal.py (make cal).",
             f"Inputs: {system_path}, {dac_path} and {comparator_path}, whose own first lines follow.",
             *[f"  {path}: {line}" for path in (system_path, dac_path, comparator_path)
               for line in records.generator(path)],
             f"Draws: {DRAWS} at each corner, seed {SEED}. Pre-trim current, shift from calibration to drive"
             " and comparator offset are drawn from normal fits to the samples, the DAC curve from the"
             " sampled curves.",
             f"Comparator offset as a current through the {DUMMY_KOHM:g} kohm dummy; centring sink"
             f" {HALF_UNIT_UA:g} uA.", "",
             f"{'corner':<10}{'yield %':>10}{'worst uA':>10}{'p50 |I| uA':>12}{'p99 |I| uA':>12}"
             f"{'p99.9 |I| uA':>14}{'sigma pre uA':>14}{'codes':>10}"]
    for corner, (before, after, codes) in results.items():
        magnitude = np.abs(after)
        lines.append(f"{corner:<10}{100 * np.mean(magnitude <= LIMIT_UA):>10.2f}{magnitude.max():>10.3f}"
                     f"{np.percentile(magnitude, 50):>12.3f}{np.percentile(magnitude, 99):>12.3f}"
                     f"{np.percentile(magnitude, 99.9):>14.3f}{before.std():>14.3f}"
                     f"{f'{codes.min()}-{codes.max()}':>10}")
    lines.append("")
    lines.append(f"Yield is the share of draws with a DC load current of at most {LIMIT_UA:g} uA in drive.")
    with open(text_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(6.4, 2.6), dpi=100)
    for corner, (before, after, _) in results.items():
        axes[0].hist(before, bins=60, histtype="step", label=corner)
        axes[1].hist(after, bins=60, histtype="step", label=corner)
    axes[0].set_xlabel("DC load current before trim (uA)")
    axes[1].set_xlabel("DC load current after trim (uA)")
    for limit in (-LIMIT_UA, LIMIT_UA):
        axes[1].axvline(limit, color="k", linewidth=0.8)
    axes[0].set_ylabel("draws")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
