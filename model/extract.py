"""Model parameters from the block benches' small-signal runs."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

INJECTED_CURRENT = 1e-6
SHUNT_CURRENT = 1e-6

# where each parameter is read
F_LOW = 1e3
F_MID = 500e3
F_POLE = 10e6


def read_complex(path, vectors):
    columns = ["frequency"]
    for vector in vectors:
        columns += [f"real({vector})", f"imag({vector})"]
    data = measure.read_wrdata(path, columns)
    values = {vector: data[f"real({vector})"] + 1j * data[f"imag({vector})"] for vector in vectors}
    return data["frequency"], values


def at(freq, values, frequency):
    if not freq[0] <= frequency <= freq[-1]:
        raise measure.MeasureError(f"{frequency:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(frequency, freq, values.real) + 1j * np.interp(frequency, freq, values.imag)


def pole_hz(freq, response, frequency=F_POLE):
    """Single pole that gives the response's phase lag at a frequency, against its low-frequency phase."""
    lag = np.angle(at(freq, response, F_LOW)) - np.angle(at(freq, response, frequency))
    lag = (lag + np.pi) % (2 * np.pi) - np.pi
    if not 0 < lag < np.pi / 2:
        raise measure.MeasureError(f"phase lag {np.degrees(lag):.3g} deg at {frequency:g} Hz fits no pole")
    return frequency / np.tan(lag)


def master(folder):
    vectors = ["vg", "vd", "v(outp)", "v(loadp)", "irs", "i(vml)"]
    runs = {}
    for name in ("sense", "g", "out"):
        freq, runs[name] = read_complex(os.path.join(folder, f"master_{name}.dat"), vectors)
    freq_in, drive = read_complex(os.path.join(folder, "master_in.dat"), ["vg", "vd", "vin", "irs"])
    if len(freq_in) != len(freq) or not np.allclose(freq_in, freq):
        raise measure.MeasureError("master runs have different sweeps")
    sense, g, out = runs["sense"], runs["g"], runs["out"]

    # node G: vg Y_G = I_G + Gm vd
    y_g = INJECTED_CURRENT / (g["vg"] - sense["vg"] * g["vd"] / sense["vd"])
    gm = sense["vg"] * y_g / sense["vd"]

    # node OUTP: irs = Y_P vg - Y_o v(outp) + I_O
    y_p = np.empty_like(y_g)
    y_o = np.empty_like(y_g)
    for k in range(len(freq)):
        matrix = np.array([[sense["vg"][k], -sense["v(outp)"][k]], [out["vg"][k], -out["v(outp)"][k]]])
        right = np.array([sense["irs"][k], out["irs"][k] - INJECTED_CURRENT])
        y_p[k], y_o[k] = np.linalg.solve(matrix, right)

    # input pair against the sense pair
    gm_in = (drive["vg"] * y_g - gm * drive["vd"]) / drive["vin"]
    k_in = -gm_in / gm

    r_s = (g["v(outp)"] - g["v(loadp)"]) / g["irs"]
    y_sense = g["i(vml)"] / g["v(loadp)"]

    omega = 2 * np.pi * F_MID
    return {
        "gm_ddta": abs(at(freq, gm, F_LOW)),
        "p_ddta": pole_hz(freq, -gm),
        "r_g": 1 / at(freq, y_g, F_LOW).real,
        "c_g": at(freq, y_g, F_MID).imag / omega,
        "gm_out": abs(at(freq, y_p, F_LOW)),
        "p_out": pole_hz(freq, -y_p),
        "r_o": 1 / at(freq, y_o, F_LOW).real,
        "c_out": at(freq, y_o, F_MID).imag / omega,
        "r_s": at(freq, r_s, F_LOW).real,
        "k_in": abs(at(freq, k_in, F_LOW)),
        "p_in": pole_hz(freq, k_in),
        "c_sense": at(freq, y_sense, F_MID).imag / omega,
    }


def shunt(folder):
    freq, data = read_complex(os.path.join(folder, "shunt.dat"), ["v(loadp)", "iload", "v(eln)", "ipadn"])
    admittance = (SHUNT_CURRENT - data["iload"]) / data["v(loadp)"]
    return {
        "c_shunt": at(freq, admittance, F_MID).imag / (2 * np.pi * F_MID),
        "g_shunt": at(freq, admittance, F_LOW).real,
        "r_node": at(freq, data["v(loadp)"] / data["iload"], F_LOW).real,
        "c_pad_n": at(freq, data["ipadn"] / data["v(eln)"], F_MID).imag / (2 * np.pi * F_MID),
    }
