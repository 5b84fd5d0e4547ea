"""Gather the model bench's sweeps at each corner into a text record and plots.

usage: sweeps.py OUT_TXT OUT_PREFIX BUILD CORNER...

Each corner's runs are BUILD/model_CORNER and BUILD/noise_CORNER, made by signoff sim.
"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise as noise_model  # noqa: E402

COLUMNS = ["frequency_hz", "gain_model_ms", "gain_transistors_ms", "phase_model_deg", "phase_transistors_deg",
           "zout_model_ohm", "zout_transistors_ohm"]
# rows of the text record, one a decade and the band edges
POINTS = [1e3, 10e3, 100e3, 500e3, 1e6, 10e6]


class SweepError(Exception):
    pass


def read_table(path, header, wrong_header, shape):
    """Rows of finite numbers under a fixed CSV header."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != header:
        raise SweepError(f"{path}: {wrong_header}")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: {shape}")
    return table


def read(folder):
    table = read_table(os.path.join(folder, "sweep.csv"), COLUMNS, f"header is not {','.join(COLUMNS)}",
                       f"not a table of {len(COLUMNS)} finite columns")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


def read_noise(folder):
    table = read_table(os.path.join(folder, "noise.csv"), ["frequency_hz", "inoise_pa_rthz", "inoise_rs_pa_rthz"],
                       "not the noise table of model/noise.py", "not a table of finite numbers")
    return table[:, 0], table[:, 1], table[:, 2]


def nearest(freq, value):
    index = int(np.argmin(np.abs(np.log(freq / value))))
    if abs(np.log(freq[index] / value)) > 0.05:
        raise SweepError(f"no sweep point near {value:g} Hz")
    return index


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    text_path, prefix, build, corners = argv[1], argv[2], argv[3], argv[4:]
    try:
        sweeps = {corner: read(os.path.join(build, f"model_{corner}", "spec", "model", corner)) for corner in corners}
        noise = {corner: read_noise(os.path.join(build, f"noise_{corner}", "spec", "noise", corner)) for corner in corners}
        lines = ["Driver model beside the transistors, into 1 kohm, written by model/sweeps.py (make model)",
                 "from the model bench's runs: signoff sim signoff/excitationdriver.toml model --corner CORNER,",
                 "with the extracted master and the other cells as schematics. Gain is load current per volt",
                 "of differential drive, phase against its 1 kHz value, zout the impedance between the electrodes.",
                 ""]
        header = (f"{'corner':<9}{'f Hz':>10}{'gain mS':>11}{'transistors':>13}{'phase deg':>11}{'transistors':>13}"
                  f"{'zout ohm':>12}{'transistors':>13}")
        lines.append(header)
        for corner, sweep in sweeps.items():
            for value in POINTS:
                k = nearest(sweep["frequency_hz"], value)
                lines.append(f"{corner:<9}{sweep['frequency_hz'][k]:>10.4g}{sweep['gain_model_ms'][k]:>11.5f}"
                             f"{sweep['gain_transistors_ms'][k]:>13.5f}{sweep['phase_model_deg'][k]:>11.3f}"
                             f"{sweep['phase_transistors_deg'][k]:>13.3f}{sweep['zout_model_ohm'][k]:>12.4g}"
                             f"{sweep['zout_transistors_ohm'][k]:>13.4g}")
        lines += ["", "Output current noise into 1 kohm, an estimate from .noise about the operating point with the",
                  "sine at zero (ngspice has no periodic noise analysis), from signoff sim",
                  "signoff/excitationdriver.toml noise --corner CORNER. Rs is the master's sense resistor.", "",
                  f"{'corner':<9}{'at 100 kHz pA/rtHz':>20}{'of it Rs':>10}{'10 to 500 kHz nA rms':>22}"]
        for corner, (freq, total, own) in noise.items():
            k = nearest(freq, 100e3)
            rms = noise_model.band_rms(freq, total, 10e3, 500e3) / 1e3
            lines.append(f"{corner:<9}{total[k]:>20.2f}{own[k]:>10.2f}{rms:>22.2f}")
    except (SweepError, noise_model.NoiseError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # load current
    figure, axes = pyplot.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for number, (corner, sweep) in enumerate(sweeps.items()):
        color = f"C{number}"
        freq = sweep["frequency_hz"]
        axes[0].semilogx(freq, sweep["gain_transistors_ms"], color=color, label=f"{corner} transistors")
        axes[0].semilogx(freq, sweep["gain_model_ms"], color=color, linestyle="--", label=f"{corner} model")
        axes[1].semilogx(freq, sweep["phase_transistors_deg"], color=color)
        axes[1].semilogx(freq, sweep["phase_model_deg"], color=color, linestyle="--")
    axes[0].set_ylabel("load current per volt (mS)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(f"{prefix}_gain.png")

    # output impedance
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for number, (corner, sweep) in enumerate(sweeps.items()):
        axis.loglog(sweep["frequency_hz"], sweep["zout_transistors_ohm"], color=f"C{number}", label=f"{corner} transistors")
        axis.loglog(sweep["frequency_hz"], sweep["zout_model_ohm"], color=f"C{number}", linestyle="--", label=f"{corner} model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output impedance (ohm)")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(f"{prefix}_zout.png")

    with open(text_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
