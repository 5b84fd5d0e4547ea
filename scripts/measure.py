"""Figures of the excitation driver benches, computed from ngspice output files."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in columns}


def print_figures(figures, source):
    """Print each figure as name = value for sign-off, or fail on one that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{source}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _value_at(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return np.interp(at, x, y)


# ngspice's own account of the operating point
OP_FAILURES = {
    "Transient op started": "the operating point came from the transient fallback",
    "non-existent node": "a nodeset names a node that the netlist does not have",
    "operating point failed": "no operating point",
    "could not be simulated": "no operating point",
}


def check_operating_point(path):
    """Fail unless the ngspice log shows an operating point that Newton found from the given nodesets.

    ngspice falls back to a transient and ignores a nodeset on a missing node with no more than a
    note, so both are read from the log here.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path} is empty")
    for number, line in enumerate(lines, start=1):
        for text, meaning in OP_FAILURES.items():
            if text in line:
                raise MeasureError(f"{path}:{number}: {meaning} ({line.strip()})")


# small-signal

def flatness_pct(freq, response, f_ref=10e3, f_max=500e3):
    """Largest deviation of |response| from its f_ref value, f_ref to f_max, in percent."""
    magnitude = np.abs(response)
    reference = _value_at(freq, magnitude, f_ref)
    if reference <= 0:
        raise MeasureError("zero response at the reference frequency")
    band = (freq >= f_ref) & (freq <= f_max)
    if band.sum() < 2:
        raise MeasureError("fewer than two points in the band")
    edge = _value_at(freq, magnitude, f_max)
    deviation = np.append(magnitude[band], edge) / reference - 1
    return 100 * float(np.max(np.abs(deviation)))


def phase_delay_deg(freq, response, at=500e3):
    """Phase lag of the response at a frequency, against its low-frequency phase, in degrees."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(phase[0] - _value_at(freq, phase, at))


def phase_margin_deg(freq, loop_gain):
    """Phase margin at the first unity crossing of a loop gain that is positive at DC."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below unity")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # interpolate on log magnitude and log frequency between the two points
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + crossing)


def phase_lag_deg(gain, reference):
    """Phase lag of a complex gain in degrees, with the polarity of a low-frequency reference gain removed."""
    if np.real(reference) == 0:
        raise MeasureError("the reference gain has no polarity")
    return float(-np.degrees(np.angle(np.sign(np.real(reference)) * gain)))


def magnitude_at(freq, response, at):
    return float(abs(_value_at(freq, np.real(response), at) + 1j * _value_at(freq, np.imag(response), at)))


def capacitance_at(freq, admittance, at):
    """Capacitance of a node from its admittance (current into it per volt) at a frequency."""
    return float(_value_at(freq, np.imag(admittance), at) / (2 * np.pi * at))


# periodic transients

def check_window(time, begin, end):
    """Fail unless the window from begin to end lies inside the run's time points."""
    if begin < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the run")


def resample_periods(time, signal, period, start, count, points=512):
    """Uniform samples of whole periods from start, for averages and spectra."""
    check_window(time, start, start + count * period)
    grid = start + np.arange(count * points) * (period / points)
    return np.interp(grid, time, signal)


def periodic_fit(time, signal, period, start, count, harmonics=10):
    """Least-squares Fourier series of whole periods from start, on the simulator's own points.

    Returns complex coefficients c[0..harmonics], the signal being the real part of
    sum c[k] exp(j 2 pi k (t - start) / period). Unlike a linear interpolation it keeps a peak
    that falls between two time points.
    """
    stop = start + count * period
    check_window(time, start, stop)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 * (2 * harmonics + 1):
        raise MeasureError(f"{int(window.sum())} points cannot hold {harmonics} harmonics")
    samples = signal[window]
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the signal is not finite in the window")
    phase = 2 * np.pi * (time[window] - start) / period
    columns = [np.ones(phase.size)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)[0]
    return np.concatenate([[solution[0]], solution[1::2] - 1j * solution[2::2]])


def series_peak_to_peak(coefficients, points=8192):
    """Peak-to-peak value of the series that periodic_fit returns, over one period."""
    phase = 2 * np.pi * np.arange(points) / points
    harmonic = np.arange(len(coefficients))
    values = np.real(np.exp(1j * np.outer(phase, harmonic)) @ coefficients)
    return float(np.max(values) - np.min(values))


def thd_db(samples, count):
    """THD of a signal sampled over exactly count periods, harmonics 2 to 10."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[count]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    harmonics = spectrum[[count * k for k in range(2, 11) if count * k < spectrum.size]]
    return float(20 * math.log10(math.sqrt(np.sum(harmonics ** 2)) / fundamental))


def fundamental(samples, count):
    """Complex peak amplitude of the fundamental of a signal sampled over exactly count periods."""
    samples = np.asarray(samples, dtype=float)
    if count < 1 or samples.size < 4 * count:
        raise MeasureError(f"{samples.size} samples cannot hold {count} periods")
    phase = 2 * np.pi * count * np.arange(samples.size) / samples.size
    value = 2 * np.sum(samples * np.exp(-1j * phase)) / samples.size
    if abs(value) <= 0:
        raise MeasureError("no fundamental")
    return complex(value)


def smallest_margin(margins):
    """Smallest value over all samples of several margin signals, and the signal's name."""
    if not margins:
        raise MeasureError("no margin signals")
    lowest = {name: float(np.min(samples)) for name, samples in margins.items()}
    name = min(lowest, key=lowest.get)
    return lowest[name], name


def peak_to_peak(samples):
    return float(np.max(samples) - np.min(samples))


def peak_magnitude(samples):
    return float(np.max(np.abs(samples)))


def peak_deviation(samples):
    return float(np.max(np.abs(samples - np.mean(samples))))


# logic events

def first_crossing(time, signal, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = signal[start:] > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = start + edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def cycles_between(time, first, second, level, period):
    """Clock periods from the rising edge of first to the next rising edge of second."""
    begin = first_crossing(time, first, level)
    end = first_crossing(time, second, level, after=begin)
    return (end - begin) / period


def code_at(time, bits, level, at):
    """Binary code of bit waveforms (most significant first) at a time."""
    code = 0
    for bit in bits:
        code = 2 * code + int(_value_at(time, bit, at) > level)
    return code


def dac_linearity(currents):
    """Step, and the largest DNL and INL in steps, of DAC output currents in code order."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 3:
        raise MeasureError("fewer than three codes")
    step = (currents[-1] - currents[0]) / (currents.size - 1)
    if step <= 0:
        raise MeasureError("DAC current does not rise with code")
    dnl = np.diff(currents) / step - 1
    inl = (currents - currents[0]) / step - np.arange(currents.size)
    return float(step), float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


# device stress

def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name, node voltages without v()."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = content[:marker].decode("ascii", "replace").splitlines()

    fields, names = {}, []
    for number, line in enumerate(header):
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise MeasureError(f"{path}: bad variable line {line.strip()!r}")
            name = parts[1].lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count in the header") from error
    if "complex" in fields.get("flags", "") or count != len(names) or count < 2:
        raise MeasureError(f"{path}: expected {count} real variables, found {len(names)}")

    start = marker + len("Binary:\n")
    if len(content) - start != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(content) - start} bytes for {points} points of {count} variables")
    data = np.frombuffer(content, dtype="<f8", offset=start)
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_lv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_pmos": "p"}


def _spice_lines(path, seen=()):
    """Statements of a deck and its includes, in lower case, without comments or control blocks.

    Includes by absolute path are the kit's model libraries and are not read."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    statements, control = [], False
    for number, line in enumerate(text.splitlines()):
        line = line.split("$ ")[0].split(";")[0].rstrip()
        stripped = line.strip().lower()
        if number == 0 and not seen:
            continue  # title line
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith(".control"):
            control = True
        elif stripped.startswith(".endc"):
            control = False
        elif control:
            continue
        elif stripped.startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number + 1}: continuation without a statement")
            statements[-1] += " " + stripped[1:]
        elif stripped.startswith(".include"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise MeasureError(f"{path}:{number + 1}: .include without a file")
            name = parts[1].strip().strip("'\"")
            if os.path.isabs(name):
                continue
            include = os.path.join(os.path.dirname(path), name)
            if include in seen:
                raise MeasureError(f"{path}: {name} includes itself")
            statements += _spice_lines(include, seen + (path, include))
        else:
            statements.append(stripped)
    return statements


def mos_devices(path):
    """Every MOS of a flattened deck: name -> (kind, drain, gate, source, body), ground as 0."""
    subcircuits, top, globals_ = {}, [], {"0", "gnd"}
    current = None
    for line in _spice_lines(path):
        tokens = line.replace(" = ", "=").split()
        if tokens[0] == ".subckt":
            if current is not None or len(tokens) < 2:
                raise MeasureError(f"{path}: nested or nameless .subckt: {line}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif tokens[0] == ".global":
            globals_.update(tokens[1:])
        elif tokens[0][0] in "xm":
            (top if current is None else current[2]).append(tokens)
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")

    devices = {}

    def expand(instances, prefix, nodes, depth):
        if depth > 20:
            raise MeasureError(f"{path}: subcircuits nest too deep at {prefix}")

        def node(name):
            if name in nodes:
                return nodes[name]
            if name in globals_:
                return "0" if name == "gnd" else name
            return prefix + name

        for tokens in instances:
            terminals = [t for t in tokens[1:] if "=" not in t and t != "params:"]
            if len(terminals) < 2:
                raise MeasureError(f"{path}: instance without nodes: {' '.join(tokens)}")
            name = prefix + tokens[0]
            if tokens[0][0] == "m":
                model, pins = terminals[4] if len(terminals) > 4 else "", terminals[:4]
            else:
                model, pins = terminals[-1], terminals[:-1]
            if model in MOS_MODELS:
                if len(pins) != 4:
                    raise MeasureError(f"{path}: {name} has {len(pins)} terminals, not 4")
                devices[name] = (MOS_MODELS[model],) + tuple(node(pin) for pin in pins)
            elif tokens[0][0] == "x" and model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(pins):
                    raise MeasureError(f"{path}: {name} gives {model} {len(pins)} nodes for {len(ports)} ports")
                inner = {port: node(pin) for port, pin in zip(ports, pins)}
                expand(body, name + ".", inner, depth + 1)

    expand(top, "", {}, 0)
    if not devices:
        raise MeasureError(f"{path}: no MOS devices")
    return devices


def device_stress(devices, vectors, windows=()):
    """Largest |VGS| and |VDS| of every MOS, over the run and inside the windows.

    The source is the channel terminal nearer the body's rail (the lower one of an NMOS), since
    drain and source swap with the voltages in these symmetric devices."""
    time = vectors.get("time")
    if time is None:
        raise MeasureError("no time vector")
    inside = np.zeros(time.size, dtype=bool)
    for begin, end in windows:
        check_window(time, begin, end)
        inside |= (time >= begin) & (time <= end)
    if windows and not inside.any():
        raise MeasureError("no samples inside the windows")

    def voltage(node, device):
        if node == "0":
            return np.zeros(time.size)
        if node not in vectors:
            raise MeasureError(f"no voltage of node {node} for {device}")
        return vectors[node]

    rows = []
    for name, (kind, drain, gate, source, _) in devices.items():
        vd, vg, vs = (voltage(node, name) for node in (drain, gate, source))
        channel = np.minimum(vd, vs) if kind == "n" else np.maximum(vd, vs)
        vgs, vds = np.abs(vg - channel), np.abs(vd - vs)
        k, j = int(np.argmax(vgs)), int(np.argmax(vds))
        rows.append({
            "device": name, "kind": kind,
            "vgs": float(vgs[k]), "vgs_time": float(time[k]),
            "vds": float(vds[j]), "vds_time": float(time[j]),
            "vgs_steady": float(np.max(vgs[inside])) if windows else float("nan"),
        })
    return rows


def node_voltages(vectors):
    """Names of the node voltages among the vectors of read_raw, leaving out time and currents."""
    return [name for name in vectors if name != "time" and "(" not in name and "#" not in name]


def instance_nodes(path, instance):
    """Nodes on the ports of one top-level subcircuit instance of a deck, in lower case."""
    for line in _spice_lines(path):
        tokens = line.replace(" = ", "=").split()
        if tokens[0] == instance.lower():
            nodes = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if len(nodes) < 2:
                raise MeasureError(f"{path}: {instance} has no nodes")
            return nodes[:-1]
    raise MeasureError(f"{path}: no instance {instance}")


def rail_excursion(vectors, nodes, supply="avdd"):
    """Largest excursion of any of the nodes above the supply or below ground, its node and time.

    The excursion is positive beyond a rail and is taken against the supply at the same sample,
    so a node that follows a ramping supply is not counted."""
    time = vectors.get("time")
    if time is None:
        raise MeasureError("no time vector")
    if supply not in vectors:
        raise MeasureError(f"no voltage of the supply {supply}")
    nodes = [name for name in nodes if name not in (supply, "0")]
    if not nodes:
        raise MeasureError("no node voltages besides the supply")
    missing = [name for name in nodes if name not in vectors]
    if missing:
        raise MeasureError(f"no voltage of node {missing[0]}")
    worst = (-math.inf, "", 0.0)
    for name in nodes:
        beyond = np.maximum(vectors[name] - vectors[supply], -vectors[name])
        k = int(np.argmax(beyond))
        if beyond[k] > worst[0]:
            worst = (float(beyond[k]), name, float(time[k]))
    return worst


def forced_deviation(outputs, forced_high, supply):
    """Largest distance of any shifter output pair from its forced level, and the shifter's name.

    outputs maps a name to its (OUT, OUTB) samples, forced_high to True where OUT is forced to the
    supply, and supply holds the supply at the same samples."""
    if not outputs:
        raise MeasureError("no shifter outputs")
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0:
        raise MeasureError("no samples in the window")
    worst = (-math.inf, "")
    for name, (out, outb) in outputs.items():
        if name not in forced_high:
            raise MeasureError(f"no forced level for {name}")
        high, low = (out, outb) if forced_high[name] else (outb, out)
        deviation = float(np.max(np.maximum(np.abs(supply - high), np.abs(low))))
        if deviation > worst[0]:
            worst = (deviation, name)
    return worst
