import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import post  # noqa: E402

TIME = np.linspace(0, 45e-6, 4501)
AVDD = 3.3 * np.clip(TIME / 5e-6, 0, 1)
DVDD = 1.2 * np.clip((TIME - 10e-6) / 20e-6, 0, 1)
READY = np.where(TIME > 35e-6, 1.2, 0.0)


def forced_outputs():
    outputs = {}
    for name, high in post.SHIFTERS.items():
        out, outb = (AVDD.copy(), np.zeros(TIME.size)) if high else (np.zeros(TIME.size), AVDD.copy())
        outputs[name] = [out, outb]
    return outputs


def write_powerup(path, outputs, current=None, drop=None):
    columns = {"time": TIME, "iload": np.zeros(TIME.size) if current is None else current,
               "v(avdd)": AVDD, "v(dvdd)": DVDD, "v(ready)": READY}
    for name, (out, outb) in outputs.items():
        high, low = post.shifter_columns(name)
        columns[high], columns[low] = out, outb
    columns.pop(drop, None)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def window(begin, end):
    return (TIME > begin) & (TIME < end)


def test_powerup_peak_takes_either_sign(tmp_path):
    for spike in (3e-6, -3e-6):
        current = np.where(window(10e-6, 11e-6), spike, 0.0) + np.where(TIME > 40e-6, -1e-6, 0.0)
        write_powerup(tmp_path / "powerup.dat", forced_outputs(), current)
        figures = post.powerup(str(tmp_path))
        assert figures["ielec_pk_ua"] == pytest.approx(3.0, rel=1e-6)
        assert figures["ready_us"] == pytest.approx(35.0, abs=0.02)


def test_outputs_at_their_forced_levels_read_zero(tmp_path):
    write_powerup(tmp_path / "powerup.dat", forced_outputs())
    figures = post.powerup(str(tmp_path))
    assert figures["forced_dvdd_absent_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["forced_until_ready_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_deviation_with_dvdd_absent_and_while_held_in_either_order(tmp_path, first, second):
    # t3 strays while DVDD is absent, cal while DVDD ramps, drive after ready (not counted)
    outputs = forced_outputs()
    outputs["t3"][0] = np.where(window(6e-6, 7e-6), first, outputs["t3"][0])
    outputs["cal"][1] = np.where(window(20e-6, 21e-6), 3.3 - second, outputs["cal"][1])
    outputs["drive"][0] = np.where(TIME > 36e-6, 3.3, outputs["drive"][0])
    write_powerup(tmp_path / "powerup.dat", outputs)
    figures = post.powerup(str(tmp_path))
    assert figures["forced_dvdd_absent_mv"] == pytest.approx(1e3 * first, rel=1e-6)
    assert figures["forced_until_ready_mv"] == pytest.approx(1e3 * max(first, second), rel=1e-6)


def test_a_shifter_waking_with_both_outputs_low_reads_the_supply(tmp_path):
    outputs = forced_outputs()
    outputs["t0"][1] = np.zeros(TIME.size)
    write_powerup(tmp_path / "powerup.dat", outputs)
    assert post.powerup(str(tmp_path))["forced_dvdd_absent_mv"] == pytest.approx(3300, rel=1e-6)


def test_pd_is_forced_high():
    # PD_H high and PDB_H low is pd's forced state, and the same levels are wrong for cal
    supply = np.full(3, 3.3)
    high = {"pd": (supply, np.zeros(3)), "cal": (np.zeros(3), supply)}
    assert measure.forced_deviation(high, post.SHIFTERS, supply) == (0.0, "pd")
    swapped = {"pd": (np.zeros(3), supply), "cal": (np.zeros(3), supply)}
    assert measure.forced_deviation(swapped, post.SHIFTERS, supply) == (pytest.approx(3.3), "pd")


def test_forced_deviation_without_outputs_or_levels_fails():
    with pytest.raises(measure.MeasureError):
        measure.forced_deviation({}, post.SHIFTERS, np.ones(3))
    with pytest.raises(measure.MeasureError):
        measure.forced_deviation({"x": (np.ones(3), np.zeros(3))}, post.SHIFTERS, np.ones(3))
    with pytest.raises(measure.MeasureError):
        measure.forced_deviation({"pd": (np.ones(0), np.zeros(0))}, post.SHIFTERS, np.ones(0))


def test_powerup_without_a_shifter_column_fails(tmp_path):
    write_powerup(tmp_path / "powerup.dat", forced_outputs(), drop="v(xdut.xcore.t2b_h)")
    assert post.main(["post.py", "powerup", str(tmp_path)]) == 1


def test_powerup_without_dvdd_absent_fails(tmp_path, monkeypatch):
    write_powerup(tmp_path / "powerup.dat", forced_outputs())
    monkeypatch.setattr(post, "DVDD_ABSENT", -1.0)
    with pytest.raises(measure.MeasureError):
        post.powerup(str(tmp_path))
