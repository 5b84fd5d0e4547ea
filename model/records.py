"""Mismatch records of make mc: CSV files with '#' lines on top naming their generator and run."""

import csv
import math

SYSTEM = ["corner", "sample", "trim_code", "idc_pre_signed_ua", "idc_dummy_signed_ua", "idc_signed_ua"]
DAC = ["corner", "sample", "code", "iout_ua"]
COMPARATOR = ["corner", "sample", "offset_mv"]


class RecordError(Exception):
    pass


def read(path, columns):
    """Rows as dicts: corner a string, sample and code integers, the rest floats."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not comments:
        raise RecordError(f"{path}: no '#' line naming its generator")
    if not body or next(csv.reader([body[0]])) != columns:
        raise RecordError(f"{path}: header is not {','.join(columns)}")

    rows = []
    for number, fields in enumerate(csv.reader(body[1:]), start=2):
        if len(fields) != len(columns):
            raise RecordError(f"{path}: data row {number - 1} has {len(fields)} fields, expected {len(columns)}")
        row = {}
        for name, field in zip(columns, fields):
            try:
                if name == "corner":
                    if not field:
                        raise ValueError("empty corner")
                    row[name] = field
                elif name in ("sample", "code", "trim_code"):
                    row[name] = int(field)
                else:
                    row[name] = float(field)
                    if not math.isfinite(row[name]):
                        raise ValueError(f"{field} is not finite")
            except ValueError as error:
                raise RecordError(f"{path}: data row {number - 1}, {name}: {error}") from None
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no data rows")
    return rows


def generator(path):
    with open(path) as handle:
        return [line[1:].strip() for line in handle if line.startswith("#")]
