import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mc_record  # noqa: E402


def make_runs(root, garble=None):
    system, blocks = root / "system", root / "blocks"
    for sample in (1, 2):
        folder = system / "spec" / "system" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"trim_code = {30 + sample}", f"idc_pre_signed_ua = {-2.0 * sample}",
                 f"idc_dummy_signed_ua = {0.1 * sample}", f"idc_signed_ua = {-0.2 * sample}"]
        if garble == sample:
            lines[1] = "idc_pre_signed_ua = nonsense"
        (folder / "post.log").write_text("\n".join(lines) + "\n")

        folder = blocks / "spec" / "dac" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        rows = [" v-sweep iout"] + [f" {code:.6e} {(code - 32) * 0.625e-6 * sample:.6e}" for code in range(64)]
        (folder / "dac.dat").write_text("\n".join(rows) + "\n")

        folder = blocks / "spec" / "comparator" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {0.5 * (-1) ** sample}\n")
    return str(system), str(blocks)


def read_rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def test_records_hold_every_sample(tmp_path):
    system, blocks = make_runs(tmp_path)
    assert mc_record.main(["mc_record.py", system, blocks, str(tmp_path), "tt", "2"]) == 0
    rows = read_rows(tmp_path / "mc_system.csv")
    assert [int(row["trim_code"]) for row in rows] == [31, 32]
    assert float(rows[1]["idc_pre_signed_ua"]) == -4.0
    dac = read_rows(tmp_path / "mc_dac.csv")
    assert len(dac) == 128
    assert float(dac[-1]["iout_ua"]) == np.float64(31 * 0.625 * 2)
    offsets = [float(row["offset_mv"]) for row in read_rows(tmp_path / "mc_comparator.csv")]
    assert offsets == [-0.5, 0.5]
    assert "Failed runs: 0" in (tmp_path / "mc.txt").read_text()


def test_a_garbled_sample_is_recorded_as_failed(tmp_path):
    system, blocks = make_runs(tmp_path, garble=2)
    assert mc_record.main(["mc_record.py", system, blocks, str(tmp_path), "tt", "2"]) == 0
    assert len(read_rows(tmp_path / "mc_system.csv")) == 1
    assert "# failed: tt sample 2" in (tmp_path / "mc_system.csv").read_text()
    assert "Failed runs: 1" in (tmp_path / "mc.txt").read_text()


def test_a_missing_run_fails(tmp_path):
    system, blocks = make_runs(tmp_path)
    assert mc_record.main(["mc_record.py", str(tmp_path / "nothing"), blocks, str(tmp_path), "tt", "2"]) == 1
