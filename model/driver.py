"""Small-signal equations of the driver: load current, loop gain and output impedance."""

import numpy as np


def laplace(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


def ddta_gain(p, s):
    """A: DDTA voltage gain from the sense pins to G."""
    transconductance = p["gm_ddta"] / (1 + s / (2 * np.pi * p["p_ddta"]))
    return transconductance / (1 / p["r_g"] + s * p["c_g"])


def output_gm(p, s):
    return p["gm_out"] / (1 + s / (2 * np.pi * p["p_out"]))


def output_node(p, s):
    """Z_o: r_o in parallel with the capacitance at OUTP."""
    return 1 / (1 / p["r_o"] + s * p["c_out"])


def load_node(p, s):
    """LOADP voltage and load current per unit of Rs current, with the shunt outside the loop."""
    admittance = p["g_shunt"] + s * (p["c_shunt"] + p["c_sense"])
    share = 1 / (1 + admittance * p["r_node"])
    return p["r_node"] * share, share


def loop_gain(p, s):
    impedance, _ = load_node(p, s)
    z_o = output_node(p, s)
    return ddta_gain(p, s) * output_gm(p, s) * p["r_s"] * z_o / (z_o + p["r_s"] + impedance)


def load_current(p, freq):
    """Load current per volt of differential drive: Vin/Rs x T/(1 + T), less the shunt."""
    s = laplace(freq)
    loop = loop_gain(p, s)
    _, share = load_node(p, s)
    drive = p["k_in"] / (1 + s / (2 * np.pi * p["p_in"]))
    return drive / p["r_s"] * loop / (1 + loop) * share


def output_resistance(p, s):
    """Rout = r_o + (A gm r_o + 1) Rs, with Z_o in place of r_o."""
    z_o = output_node(p, s)
    return z_o + (ddta_gain(p, s) * output_gm(p, s) * z_o + 1) * p["r_s"]


def output_impedance(p, freq):
    """Between the electrodes.

    The slave holds the common mode, so LOADP and ELN each move by half the test voltage. The ELN
    pad takes its current from the test source, and the rest of LOADN's load from the slave.
    """
    s = laplace(freq)
    admittance = p["g_shunt"] + s * (p["c_shunt"] + p["c_sense"] + p["c_pad_n"])
    return 2 / (1 / output_resistance(p, s) + admittance)


def ratio(p, high=500e3, low=10e3):
    current = load_current(p, [low, high])
    return float(abs(current[1]) / abs(current[0]))


def phase_delay_deg(p, at=500e3, reference=1e3):
    current = load_current(p, [reference, at])
    return float(np.degrees(np.angle(current[0]) - np.angle(current[1])))
