"""Write the mismatch records of make mc from its run folders.

usage: mc_record.py SYSTEM_RUN BLOCK_RUN OUT_FOLDER CORNERS SAMPLES
"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

SYSTEM_COLUMNS = ["trim_code", "idc_pre_signed_ua", "idc_dummy_signed_ua", "idc_signed_ua"]
CURRENT_LIMIT_UA = 1.5


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, separator, value = line.partition(" = ")
            if not separator:
                raise measure.MeasureError(f"{path}:{number}: not a figure line")
            figures[name.strip()] = float(value)
    return figures


def sample_folder(run, bench, corner, sample):
    return os.path.join(run, "spec", bench, f"{corner}_sample_{sample}")


def collect(run, bench, corners, samples, read):
    """Rows of one bench, and the samples that failed with the reason."""
    if not os.path.isdir(os.path.join(run, "spec", bench)):
        raise measure.MeasureError(f"no runs of {bench} under {run}")
    rows, failed = [], []
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = sample_folder(run, bench, corner, sample)
            try:
                rows.extend([corner, sample] + values for values in read(folder))
            except (OSError, KeyError, ValueError, measure.MeasureError) as error:
                failed.append((corner, sample, str(error).splitlines()[0] if str(error) else type(error).__name__))
    return rows, failed


def system_values(folder):
    figures = read_figures(os.path.join(folder, "post.log"))
    return [[int(figures["trim_code"])] + [figures[name] for name in SYSTEM_COLUMNS[1:]]]


def dac_values(folder):
    data = measure.read_wrdata(os.path.join(folder, "dac.dat"), ["v-sweep", "iout"])
    if data["v-sweep"].size != 64:
        raise measure.MeasureError(f"{folder}: {data['v-sweep'].size} codes, expected 64")
    return [[int(round(code)), 1e6 * current] for code, current in zip(data["v-sweep"], data["iout"])]


def comparator_values(folder):
    return [[read_figures(os.path.join(folder, "post.log"))["offset_mv"]]]


def write_csv(path, header, columns, rows, failed):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for corner, sample, reason in failed:
            handle.write(f"# failed: {corner} sample {sample}: {reason}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "sample"] + columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1)) if values.size > 1 else float("nan")


def summary(system, dac, comparator, corners):
    lines = []
    for corner in corners:
        rows = np.array([row[2:] for row in system if row[0] == corner], dtype=float)
        steps = {}
        for row in dac:
            if row[0] == corner:
                steps.setdefault(row[1], []).append(row[3])
        offsets = np.array([row[2] for row in comparator if row[0] == corner])
        lines.append(f"{corner}:")
        if rows.size:
            pre, dummy, drive = rows[:, 1], rows[:, 2], rows[:, 3]
            lines.append(f"  system, {len(rows)} samples: trim codes {int(rows[:, 0].min())} to {int(rows[:, 0].max())},"
                         f" untrimmed mean {pre.mean():.3f} uA and sigma {sigma(pre):.3f} uA")
            lines.append(f"  residual on the dummy {dummy.min():.3f} to {dummy.max():.3f} uA,"
                         f" in drive {drive.min():.3f} to {drive.max():.3f} uA,"
                         f" shift from calibration to drive {np.mean(drive - dummy):.3f} uA mean,"
                         f" {sigma(drive - dummy):.3f} uA sigma")
            lines.append(f"  largest drive DC magnitude {np.abs(drive).max():.3f} uA,"
                         f" {int(np.sum(np.abs(drive) > CURRENT_LIMIT_UA))} samples above {CURRENT_LIMIT_UA} uA")
        if steps:
            linearity = [measure.dac_linearity(np.array(currents)) for currents in steps.values()]
            lsb = np.array([item[0] for item in linearity])
            dnl = np.array([item[1] for item in linearity])
            lines.append(f"  trim DAC, {len(steps)} samples: step {lsb.mean():.4f} uA mean, {sigma(lsb):.4f} uA sigma,"
                         f" largest DNL {dnl.max():.3f} LSB")
        if offsets.size:
            lines.append(f"  comparator, {offsets.size} samples: offset {offsets.mean():.3f} mV mean,"
                         f" {sigma(offsets):.3f} mV sigma, {np.abs(offsets).max():.3f} mV largest")
    return lines


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    system_run, block_run, out, corner_list, count = argv[1:]
    corners = corner_list.split(",")
    samples = int(count)
    try:
        system, system_failed = collect(system_run, "system", corners, samples, system_values)
        dac, dac_failed = collect(block_run, "dac", corners, samples, dac_values)
        comparator, comparator_failed = collect(block_run, "comparator", corners, samples, comparator_values)
    except measure.MeasureError as error:
        print(f"mc_record.py: {error}", file=sys.stderr)
        return 1

    origin = (f"written by scripts/mc_record.py (make mc) from {samples} fixed-seed mismatch samples"
              f" at {', '.join(corners)}")
    system_run_line = (f"signoff sim signoff/excitationdriver.toml system --corner {corner_list}"
                       f" --samples {samples}, extracted master, other cells schematic")
    block_run_line = f"signoff sim runs/mc.toml dac comparator --corner {corner_list} --samples {samples}, schematics"
    write_csv(os.path.join(out, "mc_system.csv"), [origin, system_run_line, "currents signed, uA, positive from ELP to ELN"],
              SYSTEM_COLUMNS, system, system_failed)
    write_csv(os.path.join(out, "mc_dac.csv"), [origin, block_run_line, "output current at VMID in drive mode, uA"],
              ["code", "iout_ua"], dac, dac_failed)
    write_csv(os.path.join(out, "mc_comparator.csv"), [origin, block_run_line, "input offset at VMID, mV"],
              ["offset_mv"], comparator, comparator_failed)

    failed = [("system", item) for item in system_failed] + [("dac", item) for item in dac_failed]
    failed += [("comparator", item) for item in comparator_failed]
    with open(os.path.join(out, "mc.txt"), "w") as handle:
        handle.write(f"Mismatch records, {origin}.\n")
        handle.write(f"System bench: {system_run_line}.\nBlocks: {block_run_line}.\n\n")
        handle.write("\n".join(summary(system, dac, comparator, corners)) + "\n\n")
        handle.write(f"Failed runs: {len(failed)}\n")
        for bench, (corner, sample, reason) in failed:
            handle.write(f"  {bench} {corner} sample {sample}: {reason}\n")
    print(f"mc_record.py: {len(system)} system, {len(dac) // 64} dac and {len(comparator)} comparator samples,"
          f" {len(failed)} failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
