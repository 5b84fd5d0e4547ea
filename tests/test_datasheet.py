import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402


def fake_project(tmp_path):
    """A copy of the configurations and README, with a sign-off run and records of known figures."""
    shutil.copytree(os.path.join(ROOT, "signoff"), tmp_path / "signoff")
    shutil.copy(os.path.join(ROOT, "README.md"), tmp_path / "README.md")
    doc = tmp_path / "doc"
    doc.mkdir()
    for name, _ in datasheet.PLOTS:
        (doc / name).write_bytes(b"png")
    (doc / "mc.txt").write_text("Mismatch records.\n\ntt:\n  system, 2 samples: trim codes 30 to 33\n\nFailed runs: 0\n")
    (doc / "cal_yield.txt").write_text("Calibration yield.\n\ncorner       yield %  worst uA\ntt             99.5     2.0\n\n")
    (doc / "model_sweeps.txt").write_text("Sweeps.\n\ncorner     at 100 kHz pA/rtHz\ntt                      2000.0\n")
    (doc / "stress_ff_cold.txt").write_text("Stress bench at ff_cold.\nheader\nxdut.xm1 pmos 3.700 1.0 3.6 1.0 0.0\n")

    for run, config in (("driver", "signoff/excitationdriver.toml"), ("master", "signoff/master.toml")):
        spec = tmp_path / run / "spec"
        spec.mkdir(parents=True)
        lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
        os.chdir(tmp_path)
        for index, row in enumerate(datasheet.read_rows(config).values()):
            lines.append(f"| {row['about']} | x | {index + 0.5} | {row.get('unit', '')} | tt | 0 | 1 | met on the schematic |")
        (spec / "table.md").write_text("\n".join(lines) + "\n")

    folder = tmp_path / "driver" / "spec" / "system" / "tt"
    folder.mkdir(parents=True)
    time = np.linspace(0, 80e-6, 801)
    columns = [time, np.where(time > 12e-6, 1.2, 0.0), np.full(time.size, 0.02), np.full(time.size, 2e4)]
    columns += [np.where(time > 30e-6, 1.2, 0.0) if k == 5 else np.zeros(time.size) for k in range(5, -1, -1)]
    names = ["time", "v(en)", "vdum", "rdum"] + [f"v(trim{k})" for k in range(5, -1, -1)]
    with open(folder / "system.dat", "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.6e}" for value in row) + "\n")
    return tmp_path


def test_datasheet_quotes_the_tables_and_records(tmp_path):
    here = os.getcwd()
    try:
        project = fake_project(tmp_path)
        assert datasheet.main(["datasheet.py", "driver", "master", "doc/datasheet.md"]) == 0
        text = (project / "doc" / "datasheet.md").read_text()
    finally:
        os.chdir(here)
    assert "| DC load current after calibration, magnitude, with mismatch | at most 1.5 uA | 0.500 uA | tt |" in text
    assert "| DC load current before calibration, magnitude, with mismatch | none | 1.00 uA | largest |" in text
    assert "master_layout.png" in text
    assert "2000.0" in text
    assert "3.700 V, on xdut.xm1" in text
    assert "tt             99.5     2.0" in text


@pytest.mark.parametrize("missing", ["doc/cal_yield.txt", "driver/spec/table.md", "doc/master_layout.png",
                                     "driver/spec/system/tt/system.dat"])
def test_datasheet_fails_without_an_input(tmp_path, missing):
    here = os.getcwd()
    try:
        project = fake_project(tmp_path)
        os.remove(project / missing)
        assert datasheet.main(["datasheet.py", "driver", "master", "doc/datasheet.md"]) == 1
    finally:
        os.chdir(here)


@pytest.mark.parametrize("text, expected", [("0.045565", "0.0456"), ("2.7809", "2.78"), ("799.06", "799"),
                                            ("55.501", "55.5"), ("-56.764", "-56.8"), ("22.706", "22.7"),
                                            ("0.0037051", "0.00371"), ("1234.5", "1230"), ("0", "0")])
def test_figures_keep_three_significant_figures(text, expected):
    assert datasheet.significant(text) == expected


def test_a_garbled_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.significant("0.04x")


def test_flow_rows_name_the_flow_corners(tmp_path):
    here = os.getcwd()
    try:
        project = fake_project(tmp_path)
        assert datasheet.main(["datasheet.py", "driver", "master", "doc/datasheet.md"]) == 0
        text = (project / "doc" / "datasheet.md").read_text()
    finally:
        os.chdir(here)
    setup = [line for line in text.splitlines() if line.startswith("| Worst setup slack")]
    assert len(setup) == 1 and "| the flow's slow and fast corners |" in setup[0]
    assert "| tt |" not in setup[0]
