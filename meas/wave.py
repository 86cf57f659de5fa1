"""Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

import math
import os
import re

import numpy as np

from . import MeasError

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NONFINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)
_COMPLEX_SCALES = ("frequency",)   # only an .ac plot holds complex vectors

# ngspice 45 writes each name as ' %-Ns' with N = numdgt + 7 (a longer name
# overruns its field and the next follows after one space), then a row per
# scale point of '% .{numdgt}e ' values. A complex vector is two columns under
# one name, real part first.


def _value(token, where):
    """One number of a data row; garbled and non-finite tokens raise."""
    if _NONFINITE.fullmatch(token):
        raise MeasError(f"{where}: non-finite value {token!r} (NaN or inf in the simulation)")
    if not _NUMBER.fullmatch(token):
        raise MeasError(f"{where}: garbled line, {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasError(f"{where}: value {token!r} overflows a float")
    return value


def _field_width(token):
    """The width of a name's field, numdgt + 7, from one value such as '1.00000000e+03'."""
    mantissa = token.lstrip("+-").split("e")[0].split("E")[0]
    if "." not in mantissa:
        return None
    return len(mantissa.split(".")[1]) + 7


def _names_fixed(header, width):
    """The names line split by ngspice's fixed fields; None when it does not fit them."""
    line = header.rstrip("\r\n")
    names, pos = [], 0
    while line[pos:].strip():
        if line[pos] != " ":
            return None
        end = pos + 1 + width
        if end < len(line) and line[end] != " ":       # the name overran its field
            nxt = line.find(" ", end)
            end = len(line) if nxt < 0 else nxt
        names.append(line[pos + 1:end].rstrip())
        pos = end
    return names


def _column_names(header, ncol, first_token):
    """The names of the ncol columns, by fixed fields first and then by plain words."""
    width = _field_width(first_token)
    if width is not None:
        names = _names_fixed(header, width)
        if names is not None and len(names) == ncol and all(names):
            return names
    names = header.split()
    if len(names) == ncol:
        return names
    raise MeasError(f"names line has {len(names)} names for {ncol} data columns "
                    f"(a name holding spaces that overruns its field cannot be split): {header.strip()!r}")


def _join_columns(names, columns, scale_name):
    """{name: array}, joining adjacent equal names of an .ac plot into one complex array."""
    out, i = {}, 0
    complex_ok = scale_name.lower() in _COMPLEX_SCALES
    while i < len(names):
        name = names[i]
        if name in out:
            raise MeasError(f"column name {name!r} appears twice (write each vector once)")
        pair = i + 1 < len(names) and names[i + 1] == name
        if pair and not complex_ok:
            raise MeasError(f"column name {name!r} repeated in a {scale_name!r} plot, "
                            f"which holds no complex vector")
        if pair:
            out[name] = columns[i] + 1j * columns[i + 1]
            i += 2
        else:
            out[name] = columns[i]
            i += 1
    return out


def read_wrdata(path):
    """{name: array} from a wrdata file, the scale under its own name; MeasError on anything malformed."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file (did the simulation run and write it?)")
    try:
        with open(path, encoding="ascii") as fh:
            text = fh.read()
    except UnicodeDecodeError:
        raise MeasError(f"{path}: garbled file, not ASCII text") from None
    lines = [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)        # a note in a committed case; ngspice writes none
    if not lines:
        raise MeasError(f"{path}: empty file")
    header_no, header = lines[0]
    if all(_NUMBER.fullmatch(tok) or _NONFINITE.fullmatch(tok) for tok in header.split()):
        raise MeasError(f"{path}: line {header_no} holds numbers, not names (write with set wr_vecnames)")
    if len(lines) < 2:
        raise MeasError(f"{path}: names line without data")

    rows = []
    ncol = len(lines[1][1].split())
    for n, line in lines[1:]:
        tokens = line.split()
        if len(tokens) != ncol:
            raise MeasError(f"{path}: line {n}: ragged row, {len(tokens)} values where line "
                            f"{lines[1][0]} has {ncol}")
        rows.append([_value(tok, f"{path}: line {n}") for tok in tokens])
    data = np.array(rows, dtype=float)

    names = _column_names(header, ncol, lines[1][1].split()[0])
    scale_name = names[0]
    if scale_name in names[1:]:
        raise MeasError(f"{path}: scale {scale_name!r} repeated in the columns (write with set wr_singlescale)")
    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step <= 0):
        k = int(np.argmax(step <= 0)) + 1
        raise MeasError(f"{path}: scale {scale_name!r} does not increase at line {lines[1 + k][0]} "
                        f"({scale[k - 1]!r} then {scale[k]!r}; more than one plot, or too few digits: set numdgt)")
    return _join_columns(names, [data[:, j] for j in range(ncol)], scale_name)
