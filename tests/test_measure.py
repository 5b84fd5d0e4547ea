import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import post  # noqa: E402

FREQ = np.logspace(3, 9, 301)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


# small-signal

def test_flatness_of_a_droop():
    response = 1 - 0.02 * (FREQ / 500e3) ** 2
    assert measure.flatness_pct(FREQ, response) == pytest.approx(2.0, rel=0.01)


def test_flatness_takes_the_larger_of_peak_and_dip_in_either_order():
    bump = np.exp(-np.log10(FREQ / 50e3) ** 2 / 0.01)
    dip = np.exp(-np.log10(FREQ / 300e3) ** 2 / 0.01)
    assert measure.flatness_pct(FREQ, 1 + 0.03 * bump - 0.01 * dip) == pytest.approx(3.0, rel=0.02)
    assert measure.flatness_pct(FREQ, 1 + 0.01 * bump - 0.03 * dip) == pytest.approx(3.0, rel=0.02)


def test_flatness_ignores_the_band_edges_outside():
    response = np.where(FREQ > 600e3, 0.5, 1.0)
    assert measure.flatness_pct(FREQ, response) == pytest.approx(0.0, abs=1e-9)


def test_phase_delay_of_one_pole_is_positive():
    response = 1 / (1 + 1j * FREQ / 10e6)
    expected = math.degrees(math.atan(500e3 / 10e6))
    assert measure.phase_delay_deg(FREQ, response) == pytest.approx(expected, rel=0.01)
    assert measure.phase_delay_deg(FREQ, np.conj(response)) == pytest.approx(-expected, rel=0.01)


def test_phase_delay_unwraps_an_inverted_response():
    response = -1 / (1 + 1j * FREQ / 10e6)
    expected = math.degrees(math.atan(500e3 / 10e6))
    assert measure.phase_delay_deg(FREQ, response) == pytest.approx(expected, rel=0.01)


def two_pole(dc_gain, pole1, pole2):
    s = 1j * FREQ
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(dc_gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = dc_gain / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2))
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


@pytest.mark.parametrize("pole2", [20e6, 5e6])
def test_phase_margin_of_two_poles(pole2):
    expected = exact_margin(1e3, 10e3, pole2)
    assert measure.phase_margin_deg(FREQ, two_pole(1e3, 10e3, pole2)) == pytest.approx(expected, abs=0.5)


def test_phase_margin_refuses_a_loop_without_gain_or_of_the_wrong_sign():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(FREQ, two_pole(0.5, 10e3, 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(FREQ, -two_pole(1e3, 10e3, 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(FREQ, np.full(FREQ.size, 10.0 + 0j))


def test_phase_lag_removes_the_reference_polarity():
    gain = np.exp(-1j * math.radians(3.0))
    assert measure.phase_lag_deg(gain, 1.0 + 0j) == pytest.approx(3.0, abs=1e-9)
    assert measure.phase_lag_deg(-gain, -1.0 + 0j) == pytest.approx(3.0, abs=1e-9)
    assert measure.phase_lag_deg(np.conj(gain), 1.0 + 0j) == pytest.approx(-3.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_lag_deg(gain, 1j)


def test_magnitude_at():
    response = 1e6 / (1 + 1j * FREQ / 100e3)
    assert measure.magnitude_at(FREQ, response, 10e3) == pytest.approx(1e6 / math.hypot(1, 0.1), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.magnitude_at(FREQ, response, 10.0)


def test_capacitance_of_a_lossy_node():
    admittance = 1e-4 + 2j * math.pi * FREQ * 120e-15
    assert measure.capacitance_at(FREQ, admittance, 500e3) == pytest.approx(120e-15, rel=1e-3)
    assert measure.capacitance_at(FREQ, 2 * admittance, 500e3) == pytest.approx(240e-15, rel=1e-3)
    assert measure.capacitance_at(FREQ, np.conj(admittance), 500e3) == pytest.approx(-120e-15, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.capacitance_at(FREQ, admittance, 10.0)


# periodic transients

def sampled(waveform, count=4, period=10e-6, start=20e-6):
    time = np.linspace(0, start + (count + 1) * period, 40001)
    return measure.resample_periods(time, waveform(time), period, start, count)


def test_thd_of_a_known_second_harmonic():
    omega = 2 * math.pi * 100e3
    one = sampled(lambda t: np.sin(omega * t) + 0.01 * np.sin(2 * omega * t))
    two = sampled(lambda t: np.sin(omega * t) + 0.02 * np.sin(2 * omega * t))
    assert measure.thd_db(one, 4) == pytest.approx(-40.0, abs=0.2)
    assert measure.thd_db(two, 4) == pytest.approx(-33.98, abs=0.2)


def test_thd_adds_harmonics_and_ignores_dc():
    omega = 2 * math.pi * 100e3
    samples = sampled(lambda t: 3 + np.sin(omega * t) + 0.003 * np.sin(2 * omega * t) + 0.004 * np.cos(3 * omega * t))
    assert measure.thd_db(samples, 4) == pytest.approx(20 * math.log10(0.005), abs=0.2)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(measure.MeasureError):
        measure.resample_periods(time, time, 10e-6, 20e-6, 4)


def test_peak_deviation_takes_either_sign():
    assert measure.peak_deviation(np.array([0.0, 3.0, -1.0, 0.0])) == pytest.approx(2.5)
    assert measure.peak_deviation(np.array([0.0, 1.0, -3.0, 0.0])) == pytest.approx(2.5)
    assert measure.peak_to_peak(np.array([0.0, 1.0, -3.0])) == pytest.approx(4.0)
    assert measure.peak_magnitude(np.array([0.5, -2.0, 1.0])) == pytest.approx(2.0)
    assert measure.peak_magnitude(np.array([0.5, 2.0, -1.0])) == pytest.approx(2.0)


def test_fundamental_of_a_known_sine():
    omega = 2 * math.pi * 500e3
    for amplitude, lag in ((1.0, 3.0), (2.0, -3.0)):
        samples = sampled(lambda t: 0.4 + amplitude * np.cos(omega * t - math.radians(lag)), count=5, period=2e-6)
        value = measure.fundamental(samples, 5)
        assert abs(value) == pytest.approx(amplitude, rel=1e-3)
        assert -math.degrees(np.angle(value)) == pytest.approx(lag, abs=0.01)


def test_fundamental_needs_whole_periods_of_samples():
    with pytest.raises(measure.MeasureError):
        measure.fundamental(np.ones(7), 2)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(np.zeros(512), 1)


def fullswing_record(folder, ratio, lag_deg, lag_10k_deg=0.1, sign=1.0, skip=None):
    for frequency, name, stop, step in ((10e3, "fullswing_10k.dat", 225e-6, 50e-9),
                                        (500e3, "fullswing_500k.dat", 25e-6, 4e-9)):
        if name == skip:
            continue
        time = np.arange(0, stop + step / 2, step)
        phase = 2 * np.pi * frequency * (time - 5e-6)
        on = time > 5e-6
        lag = math.radians(lag_deg if frequency == 500e3 else lag_10k_deg)
        gain = ratio if frequency == 500e3 else 1.0
        drive = on * 0.25 * np.sin(phase)
        load = on * (-2e-7 + sign * gain * 250e-6 * np.sin(phase - lag))
        write_table(folder / name, ["time", "iload", "vdrive"], [time, load, drive])


def test_fullswing_flatness_and_phase(tmp_path):
    fullswing_record(tmp_path, 0.992, 3.0)
    figures = post.fullswing(str(tmp_path))
    assert figures["fs_flat_pct"] == pytest.approx(0.8, abs=0.01)
    assert figures["fs_phase_deg"] == pytest.approx(3.0, abs=0.02)
    assert figures["fs_phase_10k_deg"] == pytest.approx(0.1, abs=0.01)
    assert figures["fs_pp_10k_ua"] == pytest.approx(500.0, rel=1e-3)
    assert figures["fs_pp_500k_ua"] == pytest.approx(496.0, rel=1e-3)


def test_fullswing_sees_a_halved_amplitude_and_a_lead(tmp_path):
    fullswing_record(tmp_path, 0.5, -3.0)
    figures = post.fullswing(str(tmp_path))
    assert figures["fs_flat_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["fs_phase_deg"] == pytest.approx(-3.0, abs=0.02)


def test_fullswing_of_an_inverted_load_current_keeps_its_delay(tmp_path):
    fullswing_record(tmp_path, 0.992, 3.0, sign=-1.0)
    figures = post.fullswing(str(tmp_path))
    assert figures["fs_flat_pct"] == pytest.approx(0.8, abs=0.01)
    assert figures["fs_phase_deg"] == pytest.approx(3.0, abs=0.02)


def test_fullswing_fails_without_a_run_or_a_column(tmp_path):
    fullswing_record(tmp_path, 1.0, 3.0, skip="fullswing_500k.dat")
    with pytest.raises(measure.MeasureError):
        post.fullswing(str(tmp_path))
    assert post.main(["post.py", "fullswing", str(tmp_path)]) == 1
    fullswing_record(tmp_path, 1.0, 3.0)
    path = tmp_path / "fullswing_500k.dat"
    path.write_text(path.read_text().replace("vdrive", "vdrv", 1))
    with pytest.raises(measure.MeasureError):
        post.fullswing(str(tmp_path))


def test_fullswing_fails_on_a_short_run(tmp_path):
    fullswing_record(tmp_path, 1.0, 3.0)
    path = tmp_path / "fullswing_500k.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.fullswing(str(tmp_path))


# logic events

def test_crossings_keep_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert measure.first_crossing(time, signal, 0.5) == pytest.approx(1.5)
    assert measure.first_crossing(time, signal, 0.5, rising=False) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, signal, 0.5, after=2.5)


def test_cycles_from_enable_to_done():
    time = np.arange(0, 100e-6, 10e-9)
    enable = np.where(time > 10.5e-6, 1.2, 0.0)
    done = np.where(time > 64.5e-6, 1.2, 0.0)
    assert measure.cycles_between(time, enable, done, 0.6, 1e-6) == pytest.approx(54.0, abs=0.01)
    assert measure.cycles_between(time, enable, done, 0.6, 0.5e-6) == pytest.approx(108.0, abs=0.02)


def test_code_is_read_most_significant_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([3.3, 3.3]), np.array([0.0, 0.0])
    assert measure.code_at(time, [high, low, low, low, low, low], 1.65, 0.5) == 32
    assert measure.code_at(time, [low, low, low, low, low, high], 1.65, 0.5) == 1


# input files

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, ["time", "iload"], [[0.0, 1.0, 2.0], [0.5, -0.5, 0.25]])
    data = measure.read_wrdata(path, ["iload"])
    assert list(data["iload"]) == [0.5, -0.5, 0.25]


@pytest.mark.parametrize("text", [
    "",
    " time iload\n 0 1\n",
    " time iload\n 0 1\n 1 2 3\n",
    " time iload\n 0 1\n 1 nonsense\n",
    " time iload\n 0 1\n 1 nan\n",
    " time other\n 0 1\n 1 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["iload"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", ["iload"])


# ngspice logs: an operating point by Newton, by the transient fallback, and one that failed
NEWTON_LOG = """Circuit: * run at tt, 3.3 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 151
"""
FALLBACK_LOG = "Note: Transient op started\nNote: Transient op finished successfully\n" + NEWTON_LOG
MISSING_NODE_LOG = ("Warning : Nodeset on non-existent node - xdut.xcore.xmast.gg, ignored\n"
                    "   Please check line .nodeset v(xdut.xcore.xmast.gg)=2.37\n") + NEWTON_LOG
FAILED_LOG = ("Warning: source stepping failed\n\nError: The operating point could not be simulated successfully.\n"
              "AC operating point failed -\n")


def test_newton_operating_point_passes(tmp_path):
    (tmp_path / "run.log").write_text(NEWTON_LOG)
    measure.check_operating_point(tmp_path / "run.log")


@pytest.mark.parametrize("log, reason", [(FALLBACK_LOG, "transient fallback"), (MISSING_NODE_LOG, "nodeset"),
                                         (FAILED_LOG, "no operating point"), ("", "empty"), (None, "cannot read")])
def test_operating_point_not_by_newton_fails(tmp_path, log, reason):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.check_operating_point(tmp_path / "run.log")


def write_ac(folder, log=NEWTON_LOG):
    response = 1e-3 / (1 + 1j * FREQ / 20e6)
    write_table(folder / "ac.dat", ["frequency", "real(iload)", "imag(iload)"],
                [FREQ, response.real, response.imag])
    (folder / "run.log").write_text(log)


def test_post_refuses_figures_from_the_transient_fallback(tmp_path, capsys):
    write_ac(tmp_path, FALLBACK_LOG)
    assert post.main(["post.py", "ac", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "transient fallback" in output.err


def test_post_prints_ac_figures(tmp_path, capsys):
    write_ac(tmp_path)
    assert post.main(["post.py", "ac", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_deg"]) == pytest.approx(math.degrees(math.atan(500e3 / 20e6)), rel=0.01)
    assert float(printed["flat_pct"]) < 0.1


def test_post_fails_without_its_data(tmp_path):
    assert post.main(["post.py", "ac", str(tmp_path)]) == 1
    assert post.main(["post.py", "nobench", str(tmp_path)]) == 2


# whole-bench figures

def system_record(folder, dc_ua, vcm_peak, charges=(-0.6e-12, 0.25e-12), enable_at=12e-6):
    # the deck's clock rises at 0.5026 us into each microsecond and is not recorded
    time = np.linspace(0, 110e-6, 11001)
    enable = np.where(time > enable_at, 1.2, 0.0)
    done = np.where(time > enable_at + 55.5e-6, 1.2, 0.0)
    code = [1.2, 0, 1.2, 0, 0, 1.2]  # 41
    # dummy: 2 uA untrimmed until edge 23, -0.5 uA at the end of the search
    dummy = np.where(time < enable_at + 22.51e-6, 2e-6, -0.5e-6)
    rdum = np.full(time.size, 20e3)
    sine = (time > 70e-6) * 250e-6 * np.sin(2 * np.pi * 100e3 * (time - 70e-6)) + (time > 60e-6) * dc_ua * 1e-6
    # 0.2 us triangles after edge 56 (S_E closes) and edge 57 (S_D opens)
    for edge_time, charge in zip((67.6e-6, 68.6e-6), charges):
        sine = sine + charge / 0.1e-6 * np.clip(1 - np.abs(time - edge_time - 0.1e-6) / 0.1e-6, 0, None)
    search = (time > 29e-6) & (time < 60e-6)
    vcm = np.where(search, vcm_peak * np.sin(2 * np.pi * 1e5 * time), 0.0)
    columns = [time, enable, np.zeros(time.size), done] + [np.full(time.size, bit) for bit in code]
    columns += [sine, np.full(time.size, 1.5e-3), dummy * rdum, rdum, vcm]
    names = ["time", "v(en)", "v(ready)", "v(done)"] + [f"v(trim{k})" for k in range(5, -1, -1)]
    names += ["iload", "idd", "vdum", "rdum", "vcmerr"]
    write_table(folder / "system.dat", names, columns)


def test_system_figures(tmp_path):
    system_record(tmp_path, -1.0, 0.017)
    figures = post.system(str(tmp_path))
    assert figures["cal_cycles"] == pytest.approx(55.5, abs=0.02)
    assert figures["idc_ua"] == pytest.approx(1.0, abs=0.01)
    assert figures["idc_pre_ua"] == pytest.approx(2.3125, abs=0.01)
    assert figures["idc_dummy_ua"] == pytest.approx(0.1875, abs=0.01)
    assert figures["trim_code"] == 41
    assert figures["iload_pp_ua"] == pytest.approx(500.0, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["vcm_cal_mv"] == pytest.approx(17.0, rel=0.01)
    assert figures["q_connect_pc"] == pytest.approx(-0.6, abs=0.005)
    assert figures["q_handover_pc"] == pytest.approx(0.25, abs=0.005)
    assert figures["idc_signed_ua"] == pytest.approx(-1.0, abs=0.01)
    assert figures["idc_pre_signed_ua"] == pytest.approx(2.3125, abs=0.01)
    assert figures["idc_dummy_signed_ua"] == pytest.approx(-0.1875, abs=0.01)


@pytest.mark.parametrize("connect, handover", [(0.3, -0.12), (-0.12, 0.3)])
def test_system_charges_stay_with_their_edges(tmp_path, connect, handover):
    system_record(tmp_path, 0.8, 0.01, (connect * 1e-12, handover * 1e-12))
    figures = post.system(str(tmp_path))
    assert figures["q_connect_pc"] == pytest.approx(connect, abs=0.005)
    assert figures["q_handover_pc"] == pytest.approx(handover, abs=0.005)


def zero_column(path, name, after=-1.0):
    """Set one column of a wrdata record to zero from a time on."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > after:
            row[column] = "0"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_system_fails_when_done_never_rises(tmp_path):
    system_record(tmp_path, 0.5, 0.01)
    zero_column(tmp_path / "system.dat", "v(done)")
    with pytest.raises(measure.MeasureError):
        post.system(str(tmp_path))


def test_system_fails_when_the_handover_comes_after_the_sine_starts(tmp_path):
    # enable 1 us late puts edge 58 at 70.5 us, after the sine has started
    system_record(tmp_path, 0.5, 0.01, enable_at=13e-6)
    with pytest.raises(measure.MeasureError, match="edge 58"):
        post.system(str(tmp_path))


def test_clock_edges_follow_the_deck_phase():
    assert post.clock_edges(12e-6, 2) == [pytest.approx(12.5026e-6, abs=1e-12), pytest.approx(13.5026e-6, abs=1e-12)]
    # an edge just passed is not counted again, and one just ahead is
    assert post.clock_edges(12.5027e-6, 1) == [pytest.approx(13.5026e-6, abs=1e-12)]
    assert post.clock_edges(12.5025e-6, 1) == [pytest.approx(12.5026e-6, abs=1e-12)]


# a Fourier series fitted to a simulator's uneven points

def uneven_points(periods, per_period, seed=3):
    """Time points 0.6 to 1.4 times the mean step apart, over whole periods of 10 us."""
    rng = np.random.default_rng(seed)
    steps = 10e-6 / per_period * rng.uniform(0.6, 1.4, size=int(periods * per_period * 1.5))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * 10e-6 + 2 * steps.max()]


def test_periodic_fit_keeps_the_peaks_between_points():
    time = uneven_points(2, 40)
    phase = 2 * np.pi * 1e5 * time
    signal = 3e-6 + 250e-6 * np.sin(phase) + 5e-6 * np.cos(3 * phase)
    grid = np.linspace(0, 2 * np.pi, 100001)
    exact = np.ptp(250e-6 * np.sin(grid) + 5e-6 * np.cos(3 * grid))
    series = measure.periodic_fit(time, signal, 10e-6, 0.0, 2)
    assert measure.series_peak_to_peak(series) == pytest.approx(exact, rel=1e-6)
    assert series[0].real == pytest.approx(3e-6, rel=1e-6)
    assert abs(series[1]) == pytest.approx(250e-6, rel=1e-6)
    # a line between the points misses the peaks that fall between them
    linear = np.ptp(measure.resample_periods(time, signal, 10e-6, 0.0, 2))
    assert exact - linear > 100 * abs(measure.series_peak_to_peak(series) - exact)


def test_periodic_fit_fails_on_a_short_or_garbled_record():
    time = uneven_points(2, 40)
    signal = np.sin(2 * np.pi * 1e5 * time)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.periodic_fit(time, signal, 10e-6, 5e-6, 2)
    with pytest.raises(measure.MeasureError, match="cannot hold"):
        measure.periodic_fit(time[::8], signal[::8], 10e-6, 0.0, 2)
    signal[30] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.periodic_fit(time, signal, 10e-6, 0.0, 2)


# headroom

def test_smallest_margin_picks_the_lowest_in_either_order():
    low, high = np.array([0.30, 0.12, 0.25]), np.array([0.40, 0.20, 0.35])
    assert measure.smallest_margin({"a": low, "b": high}) == (pytest.approx(0.12), "a")
    assert measure.smallest_margin({"a": high, "b": low}) == (pytest.approx(0.12), "b")


def test_smallest_margin_keeps_the_sign():
    assert measure.smallest_margin({"a": np.array([0.1, -0.05])})[0] == pytest.approx(-0.05)


def test_smallest_margin_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.smallest_margin({})


def thd_record(folder, dip_at, names=None):
    time = np.linspace(0, 65e-6, 6501)
    iload = 250e-6 * np.sin(2 * np.pi * 100e3 * time)
    margins = {name: np.full(time.size, 0.3) for name in post.HEADROOM}
    # the sink cascode's margin falls to 80 mV at each negative current peak
    margins["m_noc"] = 0.3 - 0.22 * np.clip(-np.sin(2 * np.pi * 100e3 * time), 0, 1)
    # a dip to -0.5 V at dip_at, which counts only inside the measured periods
    margins["m_plx"] = np.where(np.abs(time - dip_at) < 0.2e-6, -0.5, 0.3)
    off = 0.6 - 0.1 * np.sin(2 * np.pi * 100e3 * time)
    columns = [time, iload, np.full(time.size, 1.65)] + list(margins.values()) + [off]
    header = ["time", "iload", "vcm"] + list(margins) + ["off_pk"]
    write_table(folder / "thd.dat", names or header, columns)


def test_thd_headroom_is_the_lowest_margin_in_the_measured_periods(tmp_path):
    thd_record(tmp_path, dip_at=10e-6)
    figures = post.thd(str(tmp_path))
    assert figures["headroom_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["catch_off_mv"] == pytest.approx(500.0, abs=0.5)
    assert figures["thd_db"] < -80


def test_thd_headroom_sees_a_dip_inside_the_periods(tmp_path):
    thd_record(tmp_path, dip_at=40e-6)
    assert post.thd(str(tmp_path))["headroom_mv"] == pytest.approx(-500.0, abs=0.5)


def test_thd_without_a_margin_column_fails(tmp_path):
    header = ["time", "iload", "vcm"] + post.HEADROOM + ["off_pk"]
    header[header.index("m_no")] = "m_nox"
    thd_record(tmp_path, dip_at=10e-6, names=header)
    with pytest.raises(measure.MeasureError):
        post.thd(str(tmp_path))


# mismatch records

def dac_currents(wide_code=None, excess=0.0):
    currents = (np.arange(64) - 32) * 0.625e-6
    if wide_code is not None:
        currents[wide_code:] += excess * 0.625e-6
    return currents


@pytest.mark.parametrize("code, excess", [(10, 0.4), (10, -0.4), (50, 0.4), (50, -0.4)])
def test_dac_dnl_finds_one_wide_or_narrow_step(code, excess):
    step, dnl, inl = measure.dac_linearity(dac_currents(code, excess))
    assert step == pytest.approx(0.625e-6 * (1 + excess / 63), rel=1e-9)
    assert dnl == pytest.approx(abs(excess), abs=0.02)
    assert 0.05 < inl < abs(excess)


def test_dac_dnl_picks_the_larger_of_two_steps_in_either_order():
    for first, second in ((0.3, -0.1), (-0.1, 0.3)):
        currents = dac_currents()
        currents[20:] += first * 0.625e-6
        currents[40:] += second * 0.625e-6
        assert measure.dac_linearity(currents)[1] == pytest.approx(0.3, abs=0.02)


def test_dac_that_falls_with_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.dac_linearity(dac_currents()[::-1])


def test_post_dac_reads_its_record(tmp_path):
    currents = dac_currents(20, 0.25)
    write_table(tmp_path / "dac.dat", ["v-sweep", "iout"], [np.arange(64.0), currents])
    figures = post.dac(str(tmp_path))
    assert figures["lsb_ua"] == pytest.approx(0.625 * (1 + 0.25 / 63), rel=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(0.25, abs=0.01)
    assert figures["imid_ua"] == pytest.approx(0.25 * 0.625, rel=1e-6)


def test_post_dac_fails_on_a_short_sweep(tmp_path):
    write_table(tmp_path / "dac.dat", ["v-sweep", "iout"], [np.arange(32.0), dac_currents()[:32]])
    with pytest.raises(measure.MeasureError):
        post.dac(str(tmp_path))


@pytest.mark.parametrize("offset", [1.3e-3, -0.7e-3])
def test_comparator_offset_keeps_its_sign(tmp_path, offset):
    vin = np.arange(-20e-3, 20.001e-3, 0.05e-3)
    out = 3.3 / (1 + np.exp(-(vin - offset) / 0.1e-3))
    write_table(tmp_path / "comparator.dat", ["v-sweep", "v(out)", "v(avdd)"], [vin, out, np.full(vin.size, 3.3)])
    assert post.comparator(str(tmp_path))["offset_mv"] == pytest.approx(1e3 * offset, abs=0.01)


def test_comparator_that_never_switches_fails(tmp_path):
    vin = np.arange(-20e-3, 20.001e-3, 0.05e-3)
    write_table(tmp_path / "comparator.dat", ["v-sweep", "v(out)", "v(avdd)"],
                [vin, np.zeros(vin.size), np.full(vin.size, 3.3)])
    with pytest.raises(measure.MeasureError):
        post.comparator(str(tmp_path))


def test_figures_with_a_nan_print_nothing_and_fail(capsys):
    assert measure.print_figures({"a_ua": 1.5, "b_ua": float("nan")}, "test") == 1
    assert capsys.readouterr().out == ""
    assert measure.print_figures({"a_ua": 1.5, "b_ua": -2.25}, "test") == 0
    assert capsys.readouterr().out == "a_ua = 1.5\nb_ua = -2.25\n"
