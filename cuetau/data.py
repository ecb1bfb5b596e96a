# ==============================================================================
# data.py  Readers for ngspice wrdata and echo files
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

DECIMAL     = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
HEXADECIMAL = re.compile(r"[+-]?0[xX]([0-9a-fA-F]+\.?[0-9a-fA-F]*|\.[0-9a-fA-F]+)"
                         r"([pP][+-]?[0-9]+)?")


def parse_number(text, where):
    if DECIMAL.fullmatch(text):
        value = float(text)
    elif HEXADECIMAL.fullmatch(text):
        value = float.fromhex(text)
    else:
        raise DataError(f"{where}: not a number: {text!r}")

    if not math.isfinite(value):
        raise DataError(f"{where}: not finite: {text!r}")
    return value


def read_lines(path):
    try:
        text = Path(path).read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not a text file ({error.reason})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise DataError(f"{path}: empty file")
    return lines


# ------------------------------------------------------------------------------
# Waveforms (wrdata with wr_singlescale and wr_vecnames)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def column(self, name):
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise DataError(f"{self.path}: no vector {name!r} (found {known})")
        return self.vectors[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector {name!r} is complex")
        return values

    def single_complex(self):
        if len(self.vectors) != 1:
            raise DataError(f"{self.path}: expected one vector, found {len(self.vectors)}")
        (name, values), = self.vectors.items()
        if not np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector {name!r} is not complex")
        return values


def group_names(names, where):
    # ngspice writes a complex vector as two adjacent columns under one name
    groups = []
    for name in names:
        if groups and groups[-1] == [name, 1]:
            groups[-1][1] = 2
        else:
            groups.append([name, 1])

    unique = {name for name, _ in groups}
    if len(unique) != len(groups):
        raise DataError(f"{where}: repeated vector names in header {' '.join(names)!r}")
    return groups


def parse_rows(lines, width, path):
    rows = []
    for number, line in enumerate(lines, 2):
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != width:
            raise DataError(f"{where}: {len(fields)} values, header names {width}")
        rows.append([parse_number(field, where) for field in fields])

    if not rows:
        raise DataError(f"{path}: header but no data rows")
    return np.array(rows)


def read_waveform(path):
    path = Path(path)
    header, *body = read_lines(path)
    names = header.split()

    if not names or DECIMAL.fullmatch(names[0]) or HEXADECIMAL.fullmatch(names[0]):
        raise DataError(f"{path}:1: no header of vector names (set wr_vecnames)")

    groups = group_names(names, f"{path}:1")
    if groups[0][1] != 1:
        raise DataError(f"{path}:1: scale {names[0]!r} written as two columns")
    table = parse_rows(body, len(names), path)

    vectors = {}
    column = 1
    for name, width in groups[1:]:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
        column += width
    return Waveform(path, names[0], table[:, 0], vectors)


# ------------------------------------------------------------------------------
# Scalars (echo "key value" lines)
# ------------------------------------------------------------------------------

def parse_parameters(lines, path):
    values = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise DataError(f"{where}: expected 'key value', found {line.strip()!r}")
        key, text = fields
        if key in values:
            raise DataError(f"{where}: key {key!r} given twice")
        values[key] = parse_number(text, where)
    return values


def read_parameters(path, keys):
    values = parse_parameters(read_lines(path), path)

    missing = [key for key in keys if key not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    return {key: values[key] for key in keys}
