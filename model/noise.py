"""Output current noise of the driver from the ascii raw file of bench/model/noise.sp.

usage: noise.py [RUN_FOLDER]   (defaults to $SIGNOFF_DIR); prints figures and writes noise.csv there

ngspice has no periodic noise analysis, so this is the small-signal noise about the operating
point with the sine at zero, an estimate of the noise while driving.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import measure  # noqa: E402

R_LOAD = 1000.0
BOLTZMANN = 1.380649e-23
# Rs in the extracted master, and its contributions in ngspice's names
RS_DEVICE = "xdut.xcore.xmast.x5."
BAND = (10e3, 500e3)


class NoiseError(Exception):
    pass


def read_ascii_raw(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError(f"{path}: not an ascii raw file") from error

    names = []
    for line in lines[start:start + count]:
        parts = line.strip().split("\t")
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise NoiseError(f"{path}: bad variable line {line.strip()!r}")
        names.append(parts[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return names, table


def band_rms(freq, density, low, high):
    """RMS over a band, the density interpolated in log frequency so the band edges count in full."""
    if not freq[0] <= low < high <= freq[-1]:
        raise NoiseError(f"the band {low:g} to {high:g} Hz lies outside the sweep")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return math.sqrt(float(np.trapezoid(power, grid)))


def figures(folder):
    names, table = read_ascii_raw(os.path.join(folder, "noise.raw"))
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError("noise.raw holds no frequency or onoise_spectrum")
    freq = table[:, 0]
    current = table[:, names.index("onoise_spectrum")] / R_LOAD
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise NoiseError("the output noise is not a positive finite spectrum")

    # Rs's own contributions, against its thermal noise
    own = [k for k, name in enumerate(names) if RS_DEVICE in name.lower()]
    if not own:
        raise NoiseError(f"no noise contribution of {RS_DEVICE.rstrip('.')} in noise.raw")
    rs_current = np.sqrt(np.sum(table[:, own] ** 2, axis=1)) / R_LOAD
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    thermal = math.sqrt(4 * BOLTZMANN * temperature / R_LOAD)

    k = int(np.argmin(np.abs(np.log(freq / 100e3))))
    rms = band_rms(freq, current, *BAND)
    with open(os.path.join(folder, "noise.csv"), "w") as handle:
        handle.write("frequency_hz,inoise_pa_rthz,inoise_rs_pa_rthz\n")
        for j in range(len(freq)):
            handle.write(f"{freq[j]:.6g},{1e12 * current[j]:.6g},{1e12 * rs_current[j]:.6g}\n")
    return {
        "inoise_100k_pa": 1e12 * current[k],
        "inoise_rms_na": 1e9 * rms,
        "inoise_rs_100k_pa": 1e12 * rs_current[k],
        "rs_thermal_pa": 1e12 * thermal,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        measure.check_operating_point(os.path.join(folder, "run.log"))
        values = figures(folder)
    except (NoiseError, measure.MeasureError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    # a poly resistor that makes no noise voids the estimate
    if values["inoise_rs_100k_pa"] < 0.5 * values["rs_thermal_pa"]:
        print("noise.py: Rs makes less than half its thermal noise, so the poly resistors are noiseless",
              file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
