"""Parameter file of the driver model: one 'name = value' line for each parameter, SI units."""

import math

# name, unit, meaning
PARAMETERS = [
    ("gm_ddta", "S", "DDTA transconductance, sense pins to G"),
    ("p_ddta", "Hz", "DDTA non-dominant pole"),
    ("r_g", "ohm", "resistance at G"),
    ("c_g", "F", "capacitance at G"),
    ("gm_out", "S", "output stage transconductance, G to OUTP"),
    ("p_out", "Hz", "output stage pole at the cascode source"),
    ("r_o", "ohm", "output stage resistance at OUTP"),
    ("c_out", "F", "capacitance at OUTP"),
    ("r_s", "ohm", "sense resistor Rs"),
    ("k_in", "1", "input pair to sense pair transconductance ratio"),
    ("p_in", "Hz", "input network pole"),
    ("c_sense", "F", "master sense gate capacitance at LOADP"),
    ("c_shunt", "F", "load network capacitance at LOADP outside the loop"),
    ("g_shunt", "S", "load network conductance at LOADP outside the loop"),
    ("r_node", "ohm", "LOADP voltage per load current, half the load and the switch"),
    ("c_pad_n", "F", "capacitance at ELN outside the slave loop"),
]
# a bootstrapped gate and a leakage path may come out negative
SIGNED = {"c_sense", "g_shunt"}
NAMES = [name for name, _, _ in PARAMETERS]


class ParameterError(Exception):
    pass


def write(path, values, header=()):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"cannot write {path}: no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name, unit, meaning in PARAMETERS:
            value = float(values[name])
            if not math.isfinite(value) or (value <= 0 and name not in SIGNED):
                raise ParameterError(f"cannot write {path}: {name} is {value:g}, not a positive number")
            handle.write(f"{name} = {value:.9g}   # {unit}, {meaning}\n")


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or name not in NAMES:
            raise ParameterError(f"{path}:{number}: not a parameter line: {line!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} has no number: {value.strip()!r}") from None
        if not math.isfinite(values[name]) or (values[name] <= 0 and name not in SIGNED):
            raise ParameterError(f"{path}:{number}: {name} is {values[name]:g}, not a positive number")

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    return values
