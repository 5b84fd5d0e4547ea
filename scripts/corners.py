"""Write the table of make corners: every figure of every bench at every corner.

usage: corners.py RUN_FOLDER OUT_FILE CORNERS
"""

import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RecordError(Exception):
    pass


def read_figures(folder):
    """Figures printed by a run: its post script's log, or a command bench's own output."""
    for name in ("post.log", "command.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        figures = {}
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
        if figures:
            return figures
    raise RecordError(f"{folder}: no figures")


def split_run(name, corners):
    """Corner and settings of a run folder such as ss_hot_cal_1_rload_100."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner) + 1:].split("_") if name != corner else []
            if len(rest) % 2:
                break
            settings = []
            for index in range(0, len(rest), 2):
                settings.append(f"{rest[index]}={rest[index + 1]}")
            return corner, " ".join(settings)
    raise RecordError(f"run folder {name} names no corner of {', '.join(corners)}")


def collect(spec, corners):
    table, failed = {}, []
    if not os.path.isdir(spec):
        raise RecordError(f"no run folder {spec}")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            if "_sample_" in run:
                continue
            corner, settings = split_run(run, corners)
            try:
                figures = read_figures(os.path.join(spec, bench, run))
            except RecordError as error:
                failed.append(f"{bench} {run}: {error}")
                continue
            for name, value in figures.items():
                table.setdefault((bench, name, settings), {})[corner] = value
    return table, failed


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out, corner_list = argv[1:]
    corners = corner_list.split(",")
    try:
        table, failed = collect(os.path.join(run, "spec"), corners)
    except RecordError as error:
        print(f"corners.py: {error}", file=sys.stderr)
        return 1
    if not table:
        print(f"corners.py: no figures under {run}", file=sys.stderr)
        return 1

    width = max(len(f"{bench}.{name} {settings}".strip()) for bench, name, settings in table)
    with open(out, "w") as handle:
        handle.write(f"Every bench at every locked corner, nominal devices. Written by scripts/corners.py from the runs\n"
                     f"of `make corners` (`signoff sim signoff/excitationdriver.toml BENCHES --samples 0`) in {run}.\n"
                     f"The master is the extracted layout, every other cell its schematic. A dash is a figure that\n"
                     f"the bench does not print there.\n\n")
        handle.write(f"{'figure':<{width}}" + "".join(f"{corner:>12}" for corner in corners) + "\n")
        for key in sorted(table):
            bench, name, settings = key
            label = f"{bench}.{name} {settings}".strip()
            cells = [f"{table[key][corner]:>12.5g}" if corner in table[key] else f"{'-':>12}" for corner in corners]
            handle.write(f"{label:<{width}}" + "".join(cells) + "\n")
        handle.write(f"\nFailed runs: {len(failed)}\n")
        for line in failed:
            handle.write(f"  {line}\n")
    print(f"corners.py: {len(table)} figures, {len(failed)} failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
