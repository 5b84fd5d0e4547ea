#!/usr/bin/env python3
"""Run the calibration logic's testbench and reset test in Icarus and print their counts."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "rtl/cal_sar.sv"
TIMEOUT_S = 300

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def result_lines(text):
    return [(match.group(1), match.group(2)) for match in map(RESULT.match, text.splitlines()) if match]


def count(text, name, last=False):
    """The whole number printed as 'name = N', once, and as the last result line if last is set."""
    results = result_lines(text)
    values = [value for key, value in results if key == name]
    if not values:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(values) > 1:
        raise BenchError(f"'{name}' is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    if last and results[-1][0] != name:
        raise BenchError(f"'{name}' is not the last result line, '{results[-1][0]}' follows it")
    return int(values[0])


def read_bench(text):
    if count(text, "cases") == 0:
        raise BenchError("the testbench ran no case")
    return count(text, "failures", last=True)


def read_reset(text):
    return count(text, "unknown_outputs", last=True)


def tool(command, what, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took more than {TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(top, sources, work, cwd=ROOT):
    """Compile sources with iverilog -g2012, run top with vvp and return what it printed."""
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, f"{top}.vvp")
    if os.path.exists(image):
        os.remove(image)
    tool(["iverilog", "-g2012", "-o", image, "-s", top, *sources], f"iverilog on {top}", cwd)
    output = tool(["vvp", "-n", image], f"vvp on {top}", cwd)
    with open(os.path.join(work, f"{top}.log"), "w") as log:
        log.write(output)
    return output


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    try:
        bench = simulate("cal_sar_tb", ["rtl/cal_sar_tb.sv", DESIGN], work)
        failures = read_bench(bench)
        reset = simulate("cal_sar_reset_tb", ["rtl/cal_sar_reset_tb.sv", DESIGN], work)
        unknown = read_reset(reset)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # failing checks and unknown bits go to stderr, so stdout holds the two figures only
    for line in (bench + reset).splitlines():
        if line.startswith(("FAIL", "unknown ")):
            print(line, file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
