import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import driver  # noqa: E402
import extract  # noqa: E402
import offset  # noqa: E402
import params  # noqa: E402
import records  # noqa: E402
import trim  # noqa: E402

FIXTURES = os.path.join(ROOT, "tests", "fixtures")
FAR = 1e15
LSB = 0.625e-6
HALF = LSB / 2


def single_pole(**changes):
    """Loop gain A0/(1 + s r_g c_g): every other pole far away and no shunt."""
    p = {"gm_ddta": 2e-4, "p_ddta": FAR, "r_g": 1e6, "c_g": 6e-12, "gm_out": 3e-3, "p_out": FAR,
         "r_o": FAR, "c_out": 1e-30, "r_s": 1000.0, "k_in": 1.0, "p_in": FAR, "c_sense": 0.0,
         "c_shunt": 1e-30, "g_shunt": 0.0, "r_node": 500.0, "c_pad_n": 1e-30}
    p.update(changes)
    return p


# loop and load current

def test_single_pole_ratio_and_phase():
    p = single_pole()
    gain = p["gm_ddta"] * p["r_g"] * p["gm_out"] * p["r_s"]
    tau = p["r_g"] * p["c_g"]

    def closed(f):
        return gain / (1 + gain + 2j * math.pi * f * tau) / p["r_s"]

    assert driver.ratio(p) == pytest.approx(abs(closed(500e3)) / abs(closed(10e3)), rel=1e-9)
    expected = math.degrees(math.atan(2 * math.pi * 500e3 * tau / (1 + gain))
                            - math.atan(2 * math.pi * 1e3 * tau / (1 + gain)))
    assert driver.phase_delay_deg(p) == pytest.approx(expected, rel=1e-6)
    assert 1 < expected < 4


def test_phase_follows_the_capacitance_at_g():
    assert driver.phase_delay_deg(single_pole(c_g=12e-12)) == pytest.approx(
        2 * driver.phase_delay_deg(single_pole()), rel=1e-3)


def test_shunt_adds_its_own_lag():
    base = driver.phase_delay_deg(single_pole())
    shunted = driver.phase_delay_deg(single_pole(c_shunt=2e-12))
    lag = math.degrees(math.atan(2 * math.pi * 500e3 * 2e-12 * 500))
    assert shunted - base == pytest.approx(lag, rel=2e-2)


def test_load_current_is_one_over_rs_at_low_frequency():
    current = driver.load_current(single_pole(r_g=1e9), [1e3])[0]
    assert abs(current) == pytest.approx(1e-3, rel=1e-4)


# output impedance

def test_output_resistance_of_a_known_set():
    p = single_pole(r_o=1e6, r_g=1e7, c_g=1e-30)
    gain = p["gm_ddta"] * p["r_g"]
    expected = 1e6 + (gain * p["gm_out"] * 1e6 + 1) * 1000
    assert driver.output_resistance(p, driver.laplace(1e3)).real == pytest.approx(expected, rel=1e-9)


def test_output_impedance_is_twice_the_shunt_between_the_electrodes():
    p = single_pole(c_shunt=1e-12, c_pad_n=0.5e-12)
    expected = 2 / (2 * math.pi * 10e3 * 1.5e-12)
    assert abs(driver.output_impedance(p, [10e3])[0]) == pytest.approx(expected, rel=1e-6)


# extraction

def test_pole_from_phase():
    freq = np.logspace(3, 8, 101)
    response = 5 / (1 + 1j * freq / 30e6)
    assert extract.pole_hz(freq, response) == pytest.approx(30e6, rel=1e-3)
    with pytest.raises(extract.measure.MeasureError):
        extract.pole_hz(freq, 5 * (1 + 1j * freq / 30e6))


# offset spread

def test_pretrim_sigma():
    sigma = offset.pretrim_sigma(1000.0, [1e-3], [1e-6], r_deg=9000.0, gm=1e-3)
    assert sigma == pytest.approx(math.sqrt(1e-6 ** 2 + 5.5e-6 ** 2), rel=1e-12)
    assert offset.pretrim_sigma(1000.0, [1e-3], [], 9000.0, 1e-3) == pytest.approx(1e-6)


# trim search

def ideal_dac(sign=1):
    return sign * (np.arange(64) - 32) * LSB


@pytest.mark.parametrize("pretrim, code", [(3.0e-6, 27), (-3.0e-6, 37), (0.0, 32)])
def test_search_over_a_known_offset(pretrim, code):
    found = trim.search(pretrim, ideal_dac(), 0.0, HALF)
    assert found == code
    assert abs(trim.drive_current(pretrim, ideal_dac(), found, 0.0)) <= HALF


def test_search_refuses_a_falling_dac():
    with pytest.raises(ValueError, match="rise"):
        trim.search(3.0e-6, ideal_dac(-1), 0.0, HALF)


def test_comparator_offset_moves_the_code():
    assert trim.search(3.0e-6, ideal_dac(), 0.0, HALF) - trim.search(3.0e-6, ideal_dac(), 1.25e-6, HALF) == 2


def test_search_saturates_outside_the_range():
    assert trim.search(50e-6, ideal_dac(), 0.0, HALF) == 0
    assert trim.search(-50e-6, ideal_dac(), 0.0, HALF) == 63


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    params.write(path, single_pole(), ["test"])
    assert params.read(path) == pytest.approx(single_pole())


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "p.txt"
    params.write(path, single_pole())
    text = "".join(line for line in open(path) if not line.startswith("c_g "))
    path.write_text(text)
    with pytest.raises(params.ParameterError, match="c_g"):
        params.read(path)


@pytest.mark.parametrize("bad", ["c_g = six", "c_g = nan", "c_g = -6e-12", "c_gate = 6e-12", "c_g 6e-12"])
def test_garbled_parameter_fails(tmp_path, bad):
    path = tmp_path / "p.txt"
    params.write(path, single_pole())
    text = "".join(bad + "\n" if line.startswith("c_g ") else line for line in open(path))
    path.write_text(text)
    with pytest.raises(params.ParameterError):
        params.read(path)


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "none.txt")


# mismatch records

def test_fixture_records_read():
    rows = records.read(os.path.join(FIXTURES, "mc_dac.csv"), records.DAC)
    assert len(rows) == 2 * 4 * 64 and rows[0]["code"] == 0


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("#")],
    lambda lines: [lines[0], lines[1].replace("offset_mv", "offset"), *lines[2:]],
    lambda lines: [*lines[:2], lines[2].replace(",", ",x", 1), *lines[3:]],
    lambda lines: [*lines[:2], lines[2] + ",1", *lines[3:]],
    lambda lines: lines[:2],
])
def test_garbled_record_fails(tmp_path, change):
    lines = open(os.path.join(FIXTURES, "mc_comparator.csv")).read().splitlines()
    path = tmp_path / "mc_comparator.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(records.RecordError):
        records.read(path, records.COMPARATOR)


def run_cal(tmp_path, system):
    command = [sys.executable, os.path.join(ROOT, "model", "cal.py"), system,
               os.path.join(FIXTURES, "mc_dac.csv"), os.path.join(FIXTURES, "mc_comparator.csv"),
               str(tmp_path / "cal.txt"), str(tmp_path / "cal.png")]
    return subprocess.run(command, capture_output=True, text=True)


def test_cal_on_the_fixture(tmp_path):
    result = run_cal(tmp_path, os.path.join(FIXTURES, "mc_system.csv"))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "cal.txt").read_text()
    assert "Draws: 10000" in text and "made-up fixture" in text
    assert (tmp_path / "cal.png").stat().st_size > 1000


def test_cal_without_records_fails(tmp_path):
    result = run_cal(tmp_path, str(tmp_path / "mc_system.csv"))
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not (tmp_path / "cal.txt").exists()


# model bench

def run_bench(tmp_path, header):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_bench_fails_when_a_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    result = run_bench(tmp_path, header)
    assert result.returncode != 0
    assert "ngspice failed on master.sp" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# noise

def write_noise_raw(path, rs_density):
    freq = [1e3, 1e4, 1e5, 1e6]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 3",
             "No. Points: 4", "Variables:", "\t0\tfrequency\tfrequency grid=3",
             "\t1\tonoise_spectrum\tvoltage-density",
             "\t2\tonoise_n.xdut.xcore.xmast.x5.nr1_body thermal noise\tvoltage-density", "Values:"]
    for k, f in enumerate(freq):
        lines += [f" {k}\t{f:e}", f"\t{64e-9:e}", f"\t{rs_density:e}"]
    path.write_text("\n".join(lines) + "\n")


def test_noise_from_a_known_spectrum(tmp_path):
    import noise
    write_noise_raw(tmp_path / "noise.raw", 6e-9)
    values = noise.figures(tmp_path)
    assert values["inoise_100k_pa"] == pytest.approx(64.0)
    assert values["inoise_rs_100k_pa"] == pytest.approx(6.0)
    assert values["inoise_rms_na"] == pytest.approx(64e-3 * math.sqrt(490e3), rel=1e-6)


def run_noise(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "noise.py"), str(folder)],
                          capture_output=True, text=True)


def test_noiseless_poly_resistor_fails(tmp_path):
    write_noise_raw(tmp_path / "noise.raw", 1e-12)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    result = run_noise(tmp_path)
    assert result.returncode != 0 and "noiseless" in result.stderr


def test_noise_prints_its_figures_after_a_newton_operating_point(tmp_path):
    write_noise_raw(tmp_path / "noise.raw", 6e-9)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    result = run_noise(tmp_path)
    assert result.returncode == 0 and "inoise_100k_pa = 64" in result.stdout


@pytest.mark.parametrize("log", [None, "Note: Transient op started\nNote: Transient op finished successfully\n"])
def test_noise_fails_without_a_newton_operating_point(tmp_path, log):
    write_noise_raw(tmp_path / "noise.raw", 6e-9)
    if log:
        (tmp_path / "run.log").write_text(log)
    result = run_noise(tmp_path)
    assert result.returncode != 0 and " = " not in result.stdout


def test_truncated_noise_raw_fails(tmp_path):
    import noise
    write_noise_raw(tmp_path / "noise.raw", 6e-9)
    text = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(tmp_path)
