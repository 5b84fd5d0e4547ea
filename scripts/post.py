"""Print the figures of one bench from the data files that its deck wrote.

usage: post.py BENCH [RUN_FOLDER]     (the folder defaults to $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

F_DRIVE = 100e3
CLOCK_PERIOD = 1e-6

# system bench: the sine starts at 70 us, and two whole periods are measured after 10 us of it
SINE_START = 70e-6
DRIVE_START = 80e-6
DRIVE_PERIODS = 2
# The logic's clock is a digital oscillator in the deck, which cannot record it. Its rising edges
# reach the logic this far into each period, as the deck's oscillator sets them.
CLOCK_PHASE = 0.5e-6 + 2.6e-9

# the centring sink's nominal current, which the dummy carries while CAL is high
HALF_UNIT = 0.3125e-6


def read_complex(folder, name, vector):
    columns = [f"real({vector})", f"imag({vector})"]
    data = measure.read_wrdata(os.path.join(folder, name), ["frequency"] + columns)
    return data["frequency"], data[columns[0]] + 1j * data[columns[1]]


def ac(folder):
    freq, iload = read_complex(folder, "ac.dat", "iload")
    return {
        "flat_pct": measure.flatness_pct(freq, iload),
        "phase_deg": measure.phase_delay_deg(freq, iload, at=500e3),
    }


def zout(folder):
    freq, impedance = read_complex(folder, "zout.dat", "zout")
    return {
        "zout_10k_mohm": measure.magnitude_at(freq, impedance, 10e3) / 1e6,
        "zout_500k_kohm": measure.magnitude_at(freq, impedance, 500e3) / 1e3,
    }


# thd bench: vds above vdsat of the output stage and the mirror loads, read from replicas
HEADROOM = ["m_po", "m_poc", "m_noc", "m_no", "m_plx", "m_ply"]


def thd(folder):
    names = ["time", "iload", "vcm"] + HEADROOM + ["off_pk"]
    data = measure.read_wrdata(os.path.join(folder, "thd.dat"), names)
    start, count = 25e-6, 4

    def periods(name):
        return measure.resample_periods(data["time"], data[name], 1 / F_DRIVE, start, count)

    headroom, _ = measure.smallest_margin({name: periods(name) for name in HEADROOM})
    catch_off, _ = measure.smallest_margin({"off_pk": periods("off_pk")})
    return {
        "thd_db": measure.thd_db(periods("iload"), count),
        "vcm_pk_mv": 1e3 * measure.peak_deviation(periods("vcm")),
        "headroom_mv": 1e3 * headroom,
        "catch_off_mv": 1e3 * catch_off,
    }


# fullswing bench: settled whole periods of each run, from its start and count
FULL_SWING = {10e3: ("fullswing_10k.dat", 25e-6, 2), 500e3: ("fullswing_500k.dat", 15e-6, 5)}


def fullswing(folder):
    freq, gain, current = [], [], {}
    for frequency, (name, start, count) in FULL_SWING.items():
        data = measure.read_wrdata(os.path.join(folder, name), ["time", "iload", "vdrive"])

        def fundamental(signal):
            samples = measure.resample_periods(data["time"], data[signal], 1 / frequency, start, count)
            return measure.fundamental(samples, count)

        drive, load = fundamental("vdrive"), fundamental("iload")
        freq.append(frequency)
        gain.append(load / drive)
        current[frequency] = 2 * abs(load)
    freq, gain = np.array(freq), np.array(gain)

    # the 10 kHz run sets the polarity, as the lowest point of the ac bench does
    return {
        "fs_flat_pct": measure.flatness_pct(freq, gain),
        "fs_phase_deg": measure.phase_lag_deg(gain[1], gain[0]),
        "fs_phase_10k_deg": measure.phase_lag_deg(gain[0], gain[0]),
        "fs_pp_10k_ua": 1e6 * current[10e3],
        "fs_pp_500k_ua": 1e6 * current[500e3],
    }


def loop(folder):
    figures = {}
    for name in ("master", "slave"):
        freq, gain = read_complex(folder, f"loop_{name}.dat", "loop")
        figures[f"pm_{name}_deg"] = measure.phase_margin_deg(freq, gain)
    return figures


def clock_edges(after, count):
    """The first count rising edges of the system deck's clock after a time."""
    first = math.floor((after - CLOCK_PHASE) / CLOCK_PERIOD) + 1
    return [CLOCK_PHASE + (first + k) * CLOCK_PERIOD for k in range(count)]


def system(folder):
    columns = ["time", "v(en)", "v(done)", "iload", "idd", "vdum", "rdum", "vcmerr"]
    bits = [f"v(trim{k})" for k in range(5, -1, -1)]
    data = measure.read_wrdata(os.path.join(folder, "system.dat"), columns + bits)
    time = data["time"]
    level = 0.5 * float(np.max(data["v(en)"]))

    # clock edges counted from enable
    enable = measure.first_crossing(time, data["v(en)"], level)
    done = measure.first_crossing(time, data["v(done)"], level, after=enable)
    edge = [enable] + clock_edges(enable, 58)
    dummy = data["vdum"] / data["rdum"]

    def integral_between(signal, begin, end):
        window = (time >= begin) & (time <= end)
        if window.sum() < 2:
            raise measure.MeasureError(f"no samples between {begin:g} and {end:g} s")
        return float(np.trapezoid(signal[window], time[window])), float(time[window][-1] - time[window][0])

    def mean_between(signal, begin, end):
        area, span = integral_between(signal, begin, end)
        return area / span

    # charge into the load when S_E closes on edge 56 and S_D opens on edge 57, less the trimmed DC
    # current, which is read between edge 58 and the start of the sine
    if edge[58] >= SINE_START:
        raise measure.MeasureError("edge 58 comes after the sine starts")
    settled = mean_between(data["iload"], edge[58], SINE_START)

    def charge(begin, end):
        return integral_between(data["iload"] - settled, begin, end)[0]

    # drive: whole periods at the end of the run
    start = DRIVE_START
    current = measure.resample_periods(time, data["iload"], 1 / F_DRIVE, start, DRIVE_PERIODS)
    series = measure.periodic_fit(time, data["iload"], 1 / F_DRIVE, start, DRIVE_PERIODS)
    supply = measure.resample_periods(time, data["idd"], 1 / F_DRIVE, start, DRIVE_PERIODS)
    search = (time >= edge[19]) & (time <= edge[55])
    drive_dc = float(np.mean(current))
    untrimmed = mean_between(dummy, edge[22], edge[23]) + HALF_UNIT
    trimmed = mean_between(dummy, edge[55] + 0.5 * CLOCK_PERIOD, edge[56]) + HALF_UNIT
    return {
        "cal_cycles": (done - enable) / CLOCK_PERIOD,
        "idc_ua": 1e6 * abs(drive_dc),
        "idc_pre_ua": 1e6 * abs(untrimmed),
        "idc_dummy_ua": 1e6 * abs(trimmed),
        "trim_code": measure.code_at(time, [data[bit] for bit in bits], level, time[-1]),
        "iload_pp_ua": 1e6 * measure.series_peak_to_peak(series),
        "idd_ma": 1e3 * float(np.mean(supply)),
        "vcm_cal_mv": 1e3 * measure.peak_magnitude(data["vcmerr"][search]),
        "q_connect_pc": 1e12 * charge(edge[56], edge[57]),
        "q_handover_pc": 1e12 * charge(edge[57], edge[58]),
        # signs for the calibration yield model, positive from ELP to ELN
        "idc_signed_ua": 1e6 * drive_dc,
        "idc_pre_signed_ua": 1e6 * untrimmed,
        "idc_dummy_signed_ua": 1e6 * trimmed,
    }


# powerup bench: each shifter's outputs and whether the monitor forces OUT high
SHIFTERS = {"pd": True, "cal": False, "drive": False, "t5": True, "t4": False, "t3": False, "t2": False,
            "t1": False, "t0": False}
SUPPLY_UP = 0.95
DVDD_ABSENT = 0.1


def shifter_columns(name):
    return f"v(xdut.xcore.{name}_h)", f"v(xdut.xcore.{name}b_h)"


def powerup(folder):
    names = ["time", "iload", "v(avdd)", "v(dvdd)", "v(ready)"]
    names += [column for name in SHIFTERS for column in shifter_columns(name)]
    data = measure.read_wrdata(os.path.join(folder, "powerup.dat"), names)
    time, supply, logic = data["time"], data["v(avdd)"], data["v(dvdd)"]
    release = measure.first_crossing(time, data["v(ready)"], 0.5 * float(np.max(logic)))
    before = time < release

    # forced levels once AVDD is up, with DVDD absent and then until the monitor lets go
    held = before & (supply > SUPPLY_UP * float(np.max(supply)))
    absent = held & (logic < DVDD_ABSENT)
    if not absent.any():
        raise measure.MeasureError("no samples with AVDD up and DVDD absent")

    def deviation(window):
        outputs = {name: tuple(data[column][window] for column in shifter_columns(name)) for name in SHIFTERS}
        return measure.forced_deviation(outputs, SHIFTERS, supply[window])

    worst_absent, worst_held = deviation(absent), deviation(held)
    print(f"largest forced-level deviation on {worst_absent[1]} with DVDD absent, on {worst_held[1]} until ready",
          file=sys.stderr)
    return {
        "ielec_pk_ua": 1e6 * measure.peak_magnitude(data["iload"]),
        "ready_us": 1e6 * release,
        "drive_h_max_v": float(np.max(data["v(xdut.xcore.drive_h)"][before])),
        "forced_dvdd_absent_mv": 1e3 * worst_absent[0],
        "forced_until_ready_mv": 1e3 * worst_held[0],
    }


# mismatch records: the trim DAC at every code, and the comparator's input offset
DAC_CODES = 64


def dac(folder):
    data = measure.read_wrdata(os.path.join(folder, "dac.dat"), ["v-sweep", "iout"])
    if data["v-sweep"].size != DAC_CODES or np.any(data["v-sweep"] != np.arange(DAC_CODES)):
        raise measure.MeasureError(f"dac.dat does not hold codes 0 to {DAC_CODES - 1} in order")
    step, dnl, inl = measure.dac_linearity(data["iout"])
    return {
        "lsb_ua": 1e6 * step,
        "dnl_max_lsb": dnl,
        "inl_max_lsb": inl,
        "imid_ua": 1e6 * float(data["iout"][DAC_CODES // 2]),
    }


def dac_cap(folder):
    freq, admittance = read_complex(folder, "dac_cap.dat", "yout")
    return {"cout_ff": 1e15 * measure.capacitance_at(freq, admittance, 500e3)}


def comparator(folder):
    data = measure.read_wrdata(os.path.join(folder, "comparator.dat"), ["v-sweep", "v(out)", "v(avdd)"])
    level = 0.5 * float(np.max(data["v(avdd)"]))
    return {"offset_mv": 1e3 * measure.first_crossing(data["v-sweep"], data["v(out)"], level)}


# stress run: settled calibration before the search, and the last drive period
STRESS_STEADY = [(24e-6, 28e-6), (80e-6, 90e-6)]
VGS_RATING = 3.3
STRESS_SUPPLY = "avdd"
STRESS_DUT = "xdut"


def stress(folder):
    vectors = measure.read_raw(os.path.join(folder, "stress.raw"))
    devices = measure.mos_devices(os.path.join(folder, "run.sp"))
    rows = measure.device_stress(devices, vectors, STRESS_STEADY)
    rows.sort(key=lambda row: (-row["vgs"], row["device"]))

    # the driver's own nodes and its pins, since the bench's sources run ahead of AVDD at the start
    pins = measure.instance_nodes(os.path.join(folder, "run.sp"), STRESS_DUT)
    inside = [name for name in measure.node_voltages(vectors) if name.startswith(STRESS_DUT + ".")]
    excursion, node, at = measure.rail_excursion(vectors, pins + inside, STRESS_SUPPLY)
    blocks = {}
    for name in pins + inside:
        parts = name.split(".")
        blocks.setdefault(".".join(parts[:3]) if len(parts) > 3 else "pins and top level", []).append(name)
    by_block = {block: measure.rail_excursion(vectors, names, STRESS_SUPPLY) for block, names in blocks.items()}

    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    with open(os.path.join(folder, "stress.txt"), "w") as table:
        table.write(f"Stress bench at {corner}, written by scripts/post.py stress. The steady column covers"
                    f" {STRESS_STEADY[0][0] * 1e6:g} to {STRESS_STEADY[0][1] * 1e6:g} us and"
                    f" {STRESS_STEADY[1][0] * 1e6:g} to {STRESS_STEADY[1][1] * 1e6:g} us.\n")
        table.write(f"Largest excursion of a node of the driver beyond AVDD or VSS: {1e3 * excursion:.1f} mV on {node}"
                    f" at {1e6 * at:.2f} us.\n")
        for block, (beyond, where, when) in sorted(by_block.items(), key=lambda item: -item[1][0]):
            table.write(f"  {block:<30} {1e3 * beyond:8.1f} mV on {where} at {1e6 * when:.2f} us\n")
        table.write(f"{'device':<32} type  |VGS| max V   at us  |VDS| max V   at us  |VGS| steady V\n")
        for row in rows:
            table.write(f"{row['device']:<32} {row['kind']}mos  {row['vgs']:11.3f} {1e6 * row['vgs_time']:7.2f}"
                        f"  {row['vds']:11.3f} {1e6 * row['vds_time']:7.2f}  {row['vgs_steady']:14.3f}\n")

    worst_gate = rows[0]
    worst_drain = max(rows, key=lambda row: row["vds"])
    print(f"largest |VGS| on {worst_gate['device']}, largest |VDS| on {worst_drain['device']}, largest"
          f" excursion beyond a rail on {node} at {1e6 * at:.2f} us", file=sys.stderr)
    return {
        "vgs_max_v": worst_gate["vgs"],
        "vds_max_v": worst_drain["vds"],
        "vgs_over_steady": sum(row["vgs_steady"] > VGS_RATING for row in rows),
        "rail_excursion_mv": 1e3 * excursion,
    }


# decks whose operating point must come from Newton, as ngspice's log in the run folder shows
NEWTON = {"ac", "zout", "thd", "loop"}

BENCHES = {"ac": ac, "zout": zout, "thd": thd, "fullswing": fullswing, "loop": loop, "system": system,
           "powerup": powerup, "stress": stress, "dac": dac,
           "dac_cap": dac_cap, "comparator": comparator}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        print(f"benches: {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if argv[1] in NEWTON:
            measure.check_operating_point(os.path.join(folder, "run.log"))
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, f"post.py {argv[1]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
