"""Model bench: block benches, the model built from them, and the whole driver on transistors.

Run by signoff at one corner, in $SIGNOFF_DIR, with the kit header and netlist it hands over.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import driver  # noqa: E402
import extract  # noqa: E402
import params  # noqa: E402
from extract import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ["master", "shunt", "driver"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
F_LOW, F_HIGH, F_ZOUT = 10e3, 500e3, 10e3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff sim")
    return value


def simulate(name, folder):
    """Write one deck after the kit header and netlist, and run it."""
    with open(os.path.join(ROOT, "bench", "model", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if name == "driver":
        lines.append(f".include {os.path.join(environment('PDK_ROOT'), STDCELLS)}")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)

    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    # ngspice can exit 0 after an error in the control section
    if result.returncode != 0 or "error" in text.lower().replace("no error", ""):
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    measure.check_operating_point(os.path.join(folder, f"{name}.log"))


def transistors(folder):
    freq, ac = extract.read_complex(os.path.join(folder, "driver_ac.dat"), ["iload"])
    freq_z, zout = extract.read_complex(os.path.join(folder, "driver_zout.dat"), ["zout"])
    if len(freq_z) != len(freq) or not np.allclose(freq_z, freq):
        raise measure.MeasureError("drive and output impedance runs have different sweeps")
    return freq, ac["iload"], zout["zout"]


def write_sweep(path, freq, model, current, model_zout, zout):
    model_phase = np.degrees(np.unwrap(np.angle(model)))
    phase = np.degrees(np.unwrap(np.angle(current)))
    with open(path, "w") as handle:
        handle.write("frequency_hz,gain_model_ms,gain_transistors_ms,phase_model_deg,phase_transistors_deg,"
                     "zout_model_ohm,zout_transistors_ohm\n")
        for k in range(len(freq)):
            handle.write(f"{freq[k]:.6g},{1e3 * abs(model[k]):.8g},{1e3 * abs(current[k]):.8g},"
                         f"{model_phase[k] - model_phase[0]:.6g},{phase[k] - phase[0]:.6g},"
                         f"{abs(model_zout[k]):.6g},{abs(zout[k]):.6g}\n")


def run(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    for name in DECKS:
        simulate(name, folder)

    values = extract.master(folder)
    values.update(extract.shunt(folder))
    path = os.path.join(folder, "model_params.txt")
    params.write(path, values, [f"driver model parameters at {corner}, written by model/bench.py"
                                " from bench/model/master.sp and bench/model/shunt.sp"])
    p = params.read(path)

    freq, current, zout = transistors(folder)
    ratio_transistors = measure.magnitude_at(freq, current, F_HIGH) / measure.magnitude_at(freq, current, F_LOW)
    phase_transistors = measure.phase_delay_deg(freq, current, at=F_HIGH)
    zout_transistors = measure.magnitude_at(freq, zout, F_ZOUT)
    ratio_model = driver.ratio(p, F_HIGH, F_LOW)
    phase_model = driver.phase_delay_deg(p, F_HIGH, reference=freq[0])
    zout_model = float(abs(driver.output_impedance(p, [F_ZOUT])[0]))

    write_sweep(os.path.join(folder, "sweep.csv"), freq, driver.load_current(p, freq), current,
                driver.output_impedance(p, freq), zout)
    return {
        "ratio_error_pct": 100 * abs(ratio_model / ratio_transistors - 1),
        "ratio_model": ratio_model,
        "ratio_transistors": ratio_transistors,
        "phase_model_deg": phase_model,
        "phase_transistors_deg": phase_transistors,
        "phase_error_deg": abs(phase_model - phase_transistors),
        "zout_error_pct": 100 * (zout_model / zout_transistors - 1),
    }


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        figures = run(folder)
    except (BenchError, measure.MeasureError, params.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, "model bench")


if __name__ == "__main__":
    sys.exit(main())
