"""Write doc/datasheet.md from the last sign-off runs and the records in doc/.

usage: datasheet.py OUT_FILE DRIVER_RUN CELL_RUN...

A cell's run folder is named after its configuration (build/signoff/slave for signoff/slave.toml).
"""

import csv
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CONFIG = "signoff/excitationdriver.toml"
CELL_ORDER = ["master", "slave", "trim_dac", "bias", "comparator", "load_switch", "level_up", "level_down", "por"]
DOC = "doc"

# benches that simulate no cell netlist
VIEWS = {
    "logic": "RTL",
    "flow": "routed logic",
}

# records that the datasheet quotes, with the make target that writes each
RECORDS = {
    "mc": ("mc.txt", "make mc"),
    "cal": ("cal_yield.txt", "make cal"),
    "model": ("model_sweeps.txt", "make model"),
    "stress": ("stress_ff_cold.txt", "the stress bench of runs/review.toml at ff_cold"),
}

PLOTS = [
    ("model_gain.png", "Load-current gain and phase against frequency, transistors at each corner beside the model"),
    ("model_zout.png", "Output impedance against frequency, transistors at each corner beside the model"),
    ("cal_trajectory.png", "Calibration at typical: trim code and dummy current against time"),
    ("cal_sar_routed.png", "The calibration logic after the stock OpenROAD flow"),
    ("cal_yield.png", "DC load current before and after trim over the mismatch draws"),
    ("master_layout.png", "The drawn master"),
    ("slave_layout.png", "The drawn slave"),
    ("trim_dac_layout.png", "The drawn trim DAC"),
]


class DatasheetError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_rows(config):
    """Every row of the configuration and its included limits, by name."""
    rows, seen = {}, set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        data = load_config(path)
        if "include" in data:
            for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                load(included)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    load(config)
    return rows


def words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def cell_words(names):
    return words([name.replace("_", " ").replace("trim dac", "trim DAC") for name in names])


def view_of(config):
    """What a configuration's deck benches simulate, from its keys.

    A cell with a layout, or one whose merged extraction the configuration includes, is extracted;
    every other listed or included cell is a schematic.
    """
    data = load_config(config)
    library = data.get("library", {})
    extracted, schematics = [], []
    for name in library.get("cells", []):
        entry = next((c for c in data.get("cell", []) if c.get("name") == name), {})
        drawn = any(entry.get(k) for k in ("layout", "extracted")) or \
            (library.get("layout") and entry.get("layout", None) != "")
        (extracted if drawn else schematics).append(name)
    for path in data.get("spice", {}).get("include", []):
        stem = os.path.basename(path).rsplit(".", 1)[0]
        if path.startswith("build/extracted/") and stem.endswith("_merged"):
            extracted.append(stem[:-len("_merged")])
        elif path.startswith("cells/"):
            schematics.append(stem)
    if not extracted:
        return "schematic"
    ordered = [name for name in CELL_ORDER if name in extracted] + [n for n in extracted if n not in CELL_ORDER]
    text = f"extracted {cell_words(ordered)}"
    return text + (", other cells as schematics" if schematics else "")


def read_table(path):
    """Rows of a sign-off table.md, by their about text."""
    table = {}
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if needed not in header:
            raise DatasheetError(f"{path}: no column {needed}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row has {len(cells)} cells, expected {len(header)}")
        table[cells[0]] = dict(zip(header, cells))
    return table


# where a row with no corners was judged: the flow times its own corners, the logic bench runs RTL
CORNERLESS = {
    "flow": "the flow's slow and fast corners",
    "logic": "RTL, no corner",
}


def significant(text, digits=3):
    """A figure from a sign-off table, to three significant figures."""
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"figure {text!r} is not a number") from error
    if value == 0 or not np.isfinite(value):
        return f"{value:g}"
    decimals = digits - 1 - int(np.floor(np.log10(abs(value))))
    rounded = round(value, decimals)
    return f"{rounded:.{max(decimals, 0)}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "none"


def status_word(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    if status.startswith("measured"):
        return "printed"
    return status


def row_lines(rows, tables, views):
    lines = ["| Parameter | Limit | Worst | Where | View | Bench | State |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if row["about"] not in tables[row["config"]]:
            raise DatasheetError(f"row {name} is not in the sign-off table of {row['config']}")
        entry = tables[row["config"]][row["about"]]
        unit = row.get("unit", "")
        # a row with no limit has no worst side, so its largest value is quoted
        bounded = "min" in row or "max" in row
        value = entry["Worst"] if bounded else entry.get("Greatest", "")
        where = entry["Where"] if bounded else "largest"
        where = CORNERLESS.get(bench, where)
        worst = f"{significant(value)} {unit}".strip() if value else "not measured"
        view = VIEWS.get(bench) or views[row["config"]]
        if bench == "model":
            view = f"model beside the {view}"
        state = status_word(entry["Status"]) + (" (stretch)" if row.get("stretch") else "")
        limit = f"{limit_text(row)} {unit}" if ("min" in row or "max" in row) else "none"
        lines.append(f"| {row['about']} | {limit} | {worst} | {where} | {view} | {bench} |"
                     f" {state} |")
    return lines


def section(text, title):
    """A level-two section of a markdown file, without its heading."""
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"no section {title}")
    return match.group(1).strip()


def trajectory_plot(run, out):
    """Trim code and dummy current against time, from the system bench at typical."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = ["time", "v(en)", "vdum", "rdum"] + [f"v(trim{k})" for k in range(5, -1, -1)]
    data = measure.read_wrdata(os.path.join(run, "spec", "system", "tt", "system.dat"), names)
    level = 0.5 * float(np.max(data["v(en)"]))
    time = data["time"]

    # codes read a quarter of a microsecond apart, clear of the clock edges where the bits move
    grid = np.arange(10.125e-6, 72e-6, 0.25e-6)
    code = np.zeros(grid.size)
    for k in range(5, -1, -1):
        code = 2 * code + (np.interp(grid, time, data[f"v(trim{k})"]) > level)
    window = (time > 10e-6) & (time < 72e-6)
    dummy = 1e6 * (data["vdum"] / data["rdum"])[window]
    search = 1e6 * (data["vdum"] / data["rdum"])[(time > 20e-6) & (time < 72e-6)]
    span = 1.1 * max(float(np.max(np.abs(search))), 1.0)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.step(1e6 * grid, code, where="mid")
    upper.set_ylabel("trim code")
    lower.plot(1e6 * time[window], dummy)
    lower.set_ylim(-span, span)
    lower.set_ylabel("dummy current (uA)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def table_after(text, heading, record):
    """The block of lines that starts with a heading line, up to the next blank line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(heading):
            block = []
            for row in lines[index:]:
                if not row.strip():
                    break
                block.append(row.rstrip())
            if len(block) < 2:
                raise DatasheetError(f"{record}: the table under {heading!r} is empty")
            return block
    raise DatasheetError(f"{record} holds no table headed {heading!r}")


def stress_extremes(text):
    """Largest excursion beyond a rail, and the largest |VGS| and |VDS| with their devices, from
    the record that post.py stress writes: an excursion line, then a table under a 'device' header."""
    lines = text.splitlines()
    excursion = [line for line in lines if line.startswith("Largest excursion")]
    header = [number for number, line in enumerate(lines) if line.startswith("device")]
    if len(excursion) != 1 or len(header) != 1:
        raise DatasheetError("the stress record has no excursion line or no device table")
    found = re.match(r"\s*([0-9.]+) mV on \S", excursion[0].split(":", 1)[-1])
    if found is None:
        raise DatasheetError(f"the stress record's excursion line is garbled: {excursion[0]}")
    devices = []
    for line in lines[header[0] + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            devices.append((fields[0], float(fields[2]), float(fields[4])))
        except (IndexError, ValueError) as error:
            raise DatasheetError(f"the stress record's device row is garbled: {line}") from error
    if not devices:
        raise DatasheetError("the stress record holds no device")
    gate = max(devices, key=lambda device: device[1])
    drain = max(devices, key=lambda device: device[2])
    return {"excursion_mv": significant(found.group(1)), "vgs": significant(str(gate[1])),
            "vgs_device": gate[0], "vds": significant(str(drain[2])), "vds_device": drain[0]}


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out, driver_run, cell_runs = argv[1], argv[2], argv[3:]
    runs = [(CONFIG, driver_run)] + [(f"signoff/{os.path.basename(os.path.normpath(run))}.toml", run) for run in cell_runs]
    try:
        all_rows, tables, views = {}, {}, {}
        for config, run in runs:
            tables[config] = read_table(os.path.join(run, "spec", "table.md"))
            views[config] = view_of(config)
            prefix = "" if config == CONFIG else os.path.basename(config)[:-len(".toml")] + ":"
            for name, row in read_rows(config).items():
                all_rows[prefix + name] = dict(row, config=config)
        records = {key: read_text(os.path.join(DOC, name)) for key, (name, _) in RECORDS.items()}
        readme = read_text("README.md")
        ports = section(readme, "Ports")
        trajectory_plot(driver_run, os.path.join(DOC, "cal_trajectory.png"))
        for name, _ in PLOTS:
            if not os.path.exists(os.path.join(DOC, name)):
                raise DatasheetError(f"plot {name} is missing from {DOC}")
        table = row_lines(all_rows, tables, views)
        noise = table_after(records["model"], "corner     at 100 kHz", RECORDS["model"][0])
        cal_table = table_after(records["cal"], "corner       yield", RECORDS["cal"][0])
        stress = stress_extremes(records["stress"])
    except (DatasheetError, measure.MeasureError, KeyError, IndexError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    samples = all_rows["dc_current"]["samples"]
    mc_text = records["mc"]
    if "Failed runs:" not in mc_text or "\n\n" not in mc_text:
        print("datasheet.py: doc/mc.txt has no summary", file=sys.stderr)
        return 1
    mc_lines = mc_text[mc_text.index("\n\n") + 2:].strip().splitlines()
    drawn = [os.path.basename(config)[:-len(".toml")] for config, _ in runs[1:]]
    text = f"""# Excitation driver datasheet

Written by `scripts/datasheet.py` (`make datasheet`) from the sign-off runs in {words([f"`{run}`" for _, run in runs])}
and from the records in `doc/`. Edit the generator, not this file.

The excitation driver is a self-calibrating sinusoidal current source for one channel of an
electrical impedance tomography chip on IHP SG13G2. It forces a differential drive voltage across a
1 kohm sense resistor with a linear current loop, so 250 mV peak at the input gives 500 uA
peak-to-peak in the electrodes, and at enable it trims its own DC output current to zero against a
dummy load. The drawn cells are {cell_words(["the " + name for name in drawn])}.

## Ports

{ports}

The calibration logic `cal_sar` also takes the 1 MHz clock CLK and the enable EN on DVDD.

## Operating conditions

| Condition | Range |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Load between ELP and ELN | 100 ohm to 1 kohm |
| Drive frequency | 10 kHz to 500 kHz |
| IBIAS | 10 uA into the chip |
| CLK | 1 MHz |
| EN | raised once AVDD and DVDD are within their ranges |

Sign-off runs four corners: tt at 3.3 V and 27 C, ss at 3.0 V and -40 C and at 3.0 V and 105 C (with
the passives at their worst case), and ff at 3.6 V and -40 C (passives at their best case). Rows
with mismatch take {samples} fixed-seed samples at each corner.

## Characteristics

Each figure is the worst over the corners (and samples) that its row runs. The view says what was
simulated, read from the keys of each row's configuration. An extracted cell is Magic's netlist of
its layout, with the fingers merged where another cell is judged, and a schematic cell is simulated
with its estimated wire loads. Sign-off labels a row "on the schematic" while any cell of its bench
is a schematic.

{chr(10).join(table)}

## DC current before and after trim

From `make mc` (`doc/mc.txt`), fixed-seed mismatch samples at each corner named:

{chr(10).join("    " + line if line.strip() else "" for line in mc_lines)}

The calibration yield from `make cal` (`doc/cal_yield.txt`) runs the model's trim search over
10,000 draws at each corner, with the untrimmed current, the shift from calibration to drive and the
comparator offset drawn from normal fits to those samples and the DAC curves taken from the sampled
ones. Yield is the share of draws that end with at most 1.5 uA in drive:

{chr(10).join("    " + line for line in cal_table)}

## Output current noise

The load current's noise into 1 kohm is an estimate from a `.noise` run of the driver about its
operating point with the drive at zero (`make model`, `doc/model_sweeps.txt`), because ngspice has
no periodic noise analysis. "Of it Rs" is the part that comes from the master's sense resistor.

{chr(10).join("    " + line for line in noise)}

## Reliability

From the stress bench at ff_cold (3.6 V) recorded in `doc/stress_ff_cold.txt`, no node of the
driver leaves AVDD or VSS by more than {stress["excursion_mv"]} mV, the largest |VGS| is {stress["vgs"]} V,
on {stress["vgs_device"]}, and the largest |VDS| {stress["vds"]} V, on {stress["vds_device"]}. Gates that swing rail
to rail see the full AVDD, above the 3.3 V VGS maximum of the process specification. It should be
read as a reliability limit of the IP at the top of its supply range.

## Plots

""" + "\n\n".join(f"![{caption}]({name})\n\n{caption}." for name, caption in PLOTS) + "\n"
    with open(out, "w") as handle:
        handle.write(text)
    print(f"datasheet.py: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
