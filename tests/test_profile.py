import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import profile as profiler  # noqa: E402

PHASES = profiler.parse_phases(["ramp=3", "calibration=60", "drive=end"])
DECK = """title
R1 a 0 1k
.control
set wr_singlescale
tran 20n 110u 0 100n
wrdata out.dat v(a)
.endc
.end
"""


def log_of(ticks, points, iterations=None):
    iterations = [3 * count for count in points] if iterations is None else iterations
    lines = ["Circuit: title"]
    for number, tick in enumerate(ticks):
        lines.append(f"profile_cpu_ticks {tick}")
        if number < len(points):
            lines.append(f"Transient timepoints = {points[number]}")
        if number < len(iterations):
            lines.append(f"Transient iterations = {iterations[number]}")
    return "\n".join(lines) + "\n"


def test_phases_end_at_their_times_and_last_at_the_end():
    assert [name for name, _ in PHASES] == ["ramp", "calibration", "drive"]
    assert PHASES[0][1] == pytest.approx(3e-6) and PHASES[1][1] == pytest.approx(60e-6)
    assert PHASES[2][1] is None


@pytest.mark.parametrize("items", [[], ["ramp=3"], ["ramp=3", "wake=2", "drive=end"], ["ramp", "drive=end"]])
def test_phases_out_of_order_or_unfinished_fail(items):
    with pytest.raises(profiler.ProfileError):
        profiler.parse_phases(items)


def test_instrumented_deck_halts_once_a_phase_around_its_one_tran():
    lines = profiler.instrument(DECK, PHASES).splitlines()
    tran = lines.index("tran 20n 110u 0 100n")
    assert lines[tran - 1] == "stop when time > 0"
    assert lines.count("resume") == 3
    assert lines.count("rusage tranpoints") == 4 and lines.count("rusage traniter") == 4
    assert "stop when time > 3.000000e-06" in lines and "stop when time > 6.000000e-05" in lines
    assert lines.index("stop when time > 3.000000e-06") < lines.index("stop when time > 6.000000e-05")
    assert lines[-3] == "wrdata out.dat v(a)"


@pytest.mark.parametrize("deck", [DECK.replace("tran 20n", "op\n* tran 20n"), DECK + "tran 1n 1u\n"])
def test_a_deck_without_exactly_one_tran_fails(deck):
    with pytest.raises(profiler.ProfileError):
        profiler.instrument(deck, PHASES)


def test_table_splits_points_iterations_and_cpu_by_phase():
    tick = 1 / profiler.TICKS
    log = log_of([100, 300, 700, 4700, 5700], [2, 1002, 9002, 12002], [40, 2040, 34040, 38040])
    rows = profiler.table(PHASES, *profiler.read_probes(log))
    assert [row[0] for row in rows] == ["load", "operating point", "ramp", "calibration", "drive"]
    assert [row[1] for row in rows] == [0, 2, 1000, 8000, 3000]
    assert [row[2] for row in rows] == [0, 40, 2000, 32000, 4000]
    assert [row[3] for row in rows] == pytest.approx([100 * tick, 200 * tick, 400 * tick, 4000 * tick, 1000 * tick])


def test_report_totals_each_column():
    rows = [("load", 0, 0, 1.0), ("operating point", 2, 40, 2.0), ("drive", 100, 300, 10.0)]
    text = profiler.report([("build/x/spec/system/tt", rows)], [("drive", None)])
    assert text.splitlines()[0] == "tt"
    assert text.splitlines()[-1].split() == ["total", "102", "340", "13.0"]


def test_a_missing_halt_fails():
    log = log_of([100, 300, 700, 4700], [2, 1002, 9002])
    with pytest.raises(profiler.ProfileError):
        profiler.table(PHASES, *profiler.read_probes(log))


def test_counts_that_fall_fail():
    log = log_of([100, 300, 700, 600, 5700], [2, 1002, 9002, 12002])
    with pytest.raises(profiler.ProfileError):
        profiler.table(PHASES, *profiler.read_probes(log))


def test_garbled_probe_lines_are_not_read():
    log = log_of([100, 300, 700, 4700, 5700], [2, 1002, 9002, 12002]).replace("profile_cpu_ticks 700", "profile_cpu_ticks 7x0")
    with pytest.raises(profiler.ProfileError):
        profiler.table(PHASES, *profiler.read_probes(log))


def test_a_folder_without_its_run_init_fails(tmp_path):
    folder = tmp_path / "spec" / "system" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    with pytest.raises(profiler.ProfileError):
        profiler.profile(str(folder), PHASES)


def test_a_failed_run_is_named_and_fails_the_command(tmp_path):
    folder = tmp_path / "spec" / "system" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    out = tmp_path / "profile.txt"
    assert profiler.main(["profile.py", "-j", "1", "--phase", "drive=end", str(out), str(folder)]) == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("Written by scripts/profile.py: 1 runs, 1 at a time.")
    assert lines[2].startswith(f"failed {folder}: ")


def test_a_transient_that_stopped_fails(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "system" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("")
    (folder / "run.sp").write_text(DECK)
    log = log_of([100, 300, 700, 4700, 5700], [2, 1002, 9002, 12002])
    log += "doAnalyses: TRAN:  Timestep too small; time = 5.6e-06\ntran simulation(s) aborted\n"

    class Finished:
        returncode, stdout, stderr = 0, log, ""

    monkeypatch.setattr(profiler.subprocess, "run", lambda *args, **kwargs: Finished())
    with pytest.raises(profiler.ProfileError, match="stopped"):
        profiler.profile(str(folder), PHASES)
    Finished.stdout = log_of([100, 300, 700, 4700, 5700], [2, 1002, 9002, 12002])
    assert [row[1] for row in profiler.profile(str(folder), PHASES)] == [0, 2, 1000, 8000, 3000]
