"""Time points, Newton iterations and CPU seconds of a transient deck, phase by phase.

usage: profile.py [-j JOBS] --phase NAME=END_US [--phase ...] OUT FOLDER [FOLDER ...]

Each FOLDER is a run folder that signoff sim wrote (OUT/spec/BENCH/RUN, with run.sp and its
cells), and ngspice reads the .spiceinit of that run (OUT/spice). The deck is run again there as
profile.sp, halted at the end of each phase to read ngspice's own CPU time and its counts of
time points and iterations. The last phase runs to the end of the transient.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

TICKS = os.sysconf("SC_CLK_TCK")

# utime and stime of the ngspice process above the shell that its `shell` line starts
CPU_SCRIPT = """#!/bin/sh
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk '{print "profile_cpu_ticks", $14 + $15}' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
echo "profile: no ngspice process above this shell" >&2
exit 1
"""

TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
CPU_LINE = re.compile(r"^profile_cpu_ticks (\d+)$")
POINTS_LINE = re.compile(r"^Transient timepoints = (\d+)\s*$")
ITERATIONS_LINE = re.compile(r"^Transient iterations = (\d+)\s*$")
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class ProfileError(Exception):
    pass


def parse_phases(items):
    phases = []
    for item in items:
        name, _, end = item.partition("=")
        if not name or not end:
            raise ProfileError(f"phase '{item}' is not NAME=END_US")
        phases.append((name, None if end == "end" else float(end) * 1e-6))
    if not phases or phases[-1][1] is not None:
        raise ProfileError("the last phase must end at 'end'")
    ends = [end for _, end in phases[:-1]]
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise ProfileError("phase ends must rise")
    return phases


def instrument(deck, phases):
    """The deck with its one tran halted at each phase end, CPU and points read at each halt."""
    lines = deck.splitlines()
    found = [number for number, line in enumerate(lines) if TRAN.match(line)]
    if len(found) != 1:
        raise ProfileError(f"the deck has {len(found)} tran lines in its control block, expected one")
    probe = ["shell sh ./profile_cpu.sh", "rusage tranpoints", "rusage traniter"]
    before = ["shell sh ./profile_cpu.sh", "stop when time > 0"]
    after = probe[:]
    for _, end in phases:
        after.append("delete all")
        if end is not None:
            after.append(f"stop when time > {end:.6e}")
        after.append("resume")
        after.extend(probe)
    at = found[0]
    return "\n".join(lines[:at] + before + [lines[at]] + after + lines[at + 1:]) + "\n"


def read_probes(log):
    """CPU seconds, time points and iterations at each halt, in order, from a profiled run's log."""
    cpu, points, iterations = [], [], []
    for line in log.splitlines():
        line = line.strip()
        if match := CPU_LINE.match(line):
            cpu.append(int(match.group(1)) / TICKS)
        elif match := POINTS_LINE.match(line):
            points.append(int(match.group(1)))
        elif match := ITERATIONS_LINE.match(line):
            iterations.append(int(match.group(1)))
    return cpu, points, iterations


def table(phases, cpu, points, iterations):
    """Rows of (phase, points, iterations, CPU s): the load, the operating point, then each phase."""
    halts = len(phases) + 1
    if len(cpu) != halts + 1 or len(points) != halts or len(iterations) != halts:
        raise ProfileError(f"expected {halts + 1} CPU readings and {halts} counts of points and iterations,"
                           f" found {len(cpu)}, {len(points)} and {len(iterations)}")
    for series in (cpu, points, iterations):
        if any(later < earlier for earlier, later in zip(series, series[1:])):
            raise ProfileError("CPU time or a count falls between halts")
    rows = [("load", 0, 0, cpu[0]), ("operating point", points[0], iterations[0], cpu[1] - cpu[0])]
    for number, (name, _) in enumerate(phases):
        rows.append((name, points[number + 1] - points[number], iterations[number + 1] - iterations[number],
                     cpu[number + 2] - cpu[number + 1]))
    return rows


def profile(folder, phases):
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, "profile.sp"), "w") as handle:
        handle.write(instrument(deck, phases))
    with open(os.path.join(folder, "profile_cpu.sh"), "w") as handle:
        handle.write(CPU_SCRIPT)
    init = os.path.join(folder, "..", "..", "..", "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise ProfileError(f"{folder}: no .spiceinit of its run in {os.path.normpath(init)}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(init), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "profile.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    with open(os.path.join(folder, "profile.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ProfileError(f"{folder}: ngspice exited {run.returncode}")
    if ABORTED.search(run.stdout + run.stderr):
        raise ProfileError(f"{folder}: the transient stopped before its end")
    return table(phases, *read_probes(run.stdout))


def report(results, phases):
    names = ["load", "operating point"] + [name for name, _ in phases]
    width = max(len(name) for name in names)
    out = []
    for folder, rows in results:
        out.append(os.path.basename(os.path.normpath(folder)))
        out.append(f"  {'phase':<{width}}  {'points':>8}  {'iterations':>10}  {'CPU s':>8}")
        for name, count, iterations, seconds in rows + [("total", *(sum(column) for column in list(zip(*rows))[1:]))]:
            out.append(f"  {name:<{width}}  {count:8d}  {iterations:10d}  {seconds:8.1f}")
    return "".join(line + "\n" for line in out)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--phase", action="append", default=[])
    parser.add_argument("out")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv[1:])
    try:
        phases = parse_phases(args.phase)
    except ProfileError as error:
        print(f"profile.py: {error}", file=sys.stderr)
        return 2

    # every run is profiled, and any that fails is named and fails the command
    results, failed = [], []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {folder: pool.submit(profile, folder, phases) for folder in args.folders}
    for folder, future in futures.items():
        try:
            results.append((folder, future.result()))
        except (ProfileError, OSError) as error:
            failed.append(f"{folder}: {error}")
    text = (f"Written by scripts/profile.py: {len(args.folders)} runs, {args.jobs} at a time."
            f" CPU seconds are ngspice's own, points and iterations its counts.\n\n")
    text += report(results, phases) + "".join(f"failed {line}\n" for line in failed)
    with open(args.out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
