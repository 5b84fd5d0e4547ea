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
    (doc / "stress_ff_cold.txt").write_text(STRESS_RECORD)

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


STRESS_RECORD = """Stress bench at ff_cold, written by scripts/post.py stress.
Largest excursion of a node of the driver beyond AVDD or VSS: 41.7 mV on xdut.a at 1.00 us.
  xdut.xcore.xa                      41.7 mV on xdut.a at 1.00 us
device                           type  |VGS| max V   at us  |VDS| max V   at us  |VGS| steady V
xdut.xm1                         pmos        3.700    1.00        1.200    2.00           3.600
xdut.xm2                         nmos        1.100    1.00        3.640    2.00           0.500
"""


def test_stress_extremes_pick_the_largest_in_either_order():
    low = "xdut.xm1 pmos 2.000 1.0 3.300 1.0 0.0"
    high = "xdut.xm2 nmos 3.100 1.0 1.000 1.0 0.0"
    head = STRESS_RECORD.split("device ")[0] + "device header\n"
    for rows in ((low, high), (high, low)):
        figures = datasheet.stress_extremes(head + "\n".join(rows) + "\n")
        assert (figures["vgs"], figures["vgs_device"]) == ("3.10", "xdut.xm2")
        assert (figures["vds"], figures["vds_device"]) == ("3.30", "xdut.xm1")
        assert figures["excursion_mv"] == "41.7"


@pytest.mark.parametrize("text", [STRESS_RECORD.replace("41.7 mV on xdut.a", "many mV"),
                                  STRESS_RECORD.replace("3.640", "n/a"),
                                  STRESS_RECORD.split("device ")[0]])
def test_a_garbled_stress_record_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.stress_extremes(text)


def test_datasheet_quotes_the_tables_and_records(tmp_path):
    here = os.getcwd()
    try:
        project = fake_project(tmp_path)
        assert datasheet.main(["datasheet.py", "doc/datasheet.md", "driver", "master"]) == 0
        text = (project / "doc" / "datasheet.md").read_text()
    finally:
        os.chdir(here)
    assert "| DC load current after calibration, magnitude, with mismatch | at most 1.5 uA | 0.500 uA | tt |" in text
    assert "| DC load current before calibration, magnitude, with mismatch | none | 1.00 uA | largest |" in text
    assert "master_layout.png" in text
    assert "2000.0" in text
    assert "the largest |VGS| is 3.70 V,\non xdut.xm1, and the largest |VDS| 3.64 V, on xdut.xm2" in text
    assert "by more than 41.7 mV" in text
    assert "tt             99.5     2.0" in text


@pytest.mark.parametrize("missing", ["doc/cal_yield.txt", "driver/spec/table.md", "doc/master_layout.png",
                                     "driver/spec/system/tt/system.dat"])
def test_datasheet_fails_without_an_input(tmp_path, missing):
    here = os.getcwd()
    try:
        project = fake_project(tmp_path)
        os.remove(project / missing)
        assert datasheet.main(["datasheet.py", "doc/datasheet.md", "driver", "master"]) == 1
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
        assert datasheet.main(["datasheet.py", "doc/datasheet.md", "driver", "master"]) == 0
        text = (project / "doc" / "datasheet.md").read_text()
    finally:
        os.chdir(here)
    setup = [line for line in text.splitlines() if line.startswith("| Worst setup slack")]
    assert len(setup) == 1 and "| the flow's slow and fast corners |" in setup[0]
    assert "| tt |" not in setup[0]


def write_config(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_views_follow_the_configuration_keys(tmp_path):
    models = write_config(tmp_path / "models.toml", """
[library]
cells = ["slave", "master", "bias"]
schematic = "cells/{cell}.spice"
[[cell]]
name = "master"
extracted = "build/extracted/master_merged.spice"
[[cell]]
name = "slave"
layout = "build/layout/slave.gds"
""")
    assert datasheet.view_of(models) == "extracted master and slave, other cells as schematics"
    analog = write_config(tmp_path / "trim.toml", """
[library]
cells = ["trim_dac"]
layout = "build/layout/trim_dac.gds"
[spice]
include = ["build/extracted/slave_merged.spice", "build/extracted/master_merged.spice"]
""")
    assert datasheet.view_of(analog) == "extracted master, slave and trim DAC"
    bare = write_config(tmp_path / "bare.toml", """
[library]
cells = ["bias"]
[spice]
include = ["cells/slave.spice"]
""")
    assert datasheet.view_of(bare) == "schematic"


def test_a_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view_of(str(tmp_path / "none.toml"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.view_of(write_config(tmp_path / "bad.toml", "[library\ncells = 1"))
