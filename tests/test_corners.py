import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import corners  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_run_folders_split_into_corner_and_settings():
    assert corners.split_run("ss_hot_cal_1_rload_100", CORNERS) == ("ss_hot", "cal=1 rload=100")
    assert corners.split_run("tt", CORNERS) == ("tt", "")
    with pytest.raises(corners.RecordError):
        corners.split_run("nokit_rload_100", CORNERS)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_table_holds_each_corner_in_its_column(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "ac" / "tt_rload_1000", "post.log", "phase_deg = 2.2\n")
    write(spec / "ac" / "ff_cold_rload_1000", "post.log", "phase_deg = 1.8\n")
    write(spec / "model" / "tt", "command.log", "ratio_error_pct = 0.02\n")
    write(spec / "model" / "ss_hot", "command.log", "no figures here\n")
    out = tmp_path / "corners.txt"
    assert corners.main(["corners.py", str(tmp_path), str(out), "tt,ff_cold,ss_hot"]) == 0
    text = out.read_text()
    row = next(line for line in text.splitlines() if line.startswith("ac.phase_deg"))
    assert row.split()[2:] == ["2.2", "1.8", "-"]
    assert "model ss_hot" in text and "Failed runs: 1" in text


def test_a_garbled_figure_fails(tmp_path):
    write(tmp_path / "spec" / "ac" / "tt", "post.log", "phase_deg = 2.2x\n")
    with pytest.raises(corners.RecordError):
        corners.read_figures(str(tmp_path / "spec" / "ac" / "tt"))


def test_a_missing_run_fails(tmp_path):
    assert corners.main(["corners.py", str(tmp_path / "none"), str(tmp_path / "out.txt"), "tt"]) == 1
