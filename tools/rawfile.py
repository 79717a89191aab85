"""Reader for ngspice raw files, binary or ASCII, one or more plots."""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option")


def read(path):
    """The last plot in the file, as a dict of name -> array (time or frequency first)."""
    plots = read_all(path)
    return plots[-1]


def read_all(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data:
        raise RawFileError(f"{path}: empty file")
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(path, data, offset)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r", b" "):
            offset += 1
    return plots


def _plot(path, data, offset):
    header, names, count, points, complex_values = {}, [], None, None, False
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header cut off before its data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: 'Variables' comes before 'No. Variables'")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut off")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        header[key] = value.strip()
        if key == "no. variables":
            count = _integer(path, key, value)
        elif key == "no. points":
            points = _integer(path, key, value)
        elif key == "flags":
            complex_values = "complex" in value.lower()
    if count is None or points is None or len(names) != count:
        raise RawFileError(f"{path}: header lacks the variable count, the point count or the variable names")
    width = 2 if complex_values else 1
    if key == "binary":
        size = points * count * width * 8
        if len(data) - offset < size:
            raise RawFileError(f"{path}: truncated, {len(data) - offset} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset).reshape(points, count * width)
        offset += size
    else:
        values, offset = _ascii(path, data, offset, points, count, complex_values)
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}, offset


def _ascii(path, data, offset, points, count, complex_values):
    width = 2 if complex_values else 1
    values = np.empty((points, count * width))
    for point in range(points):
        for index in range(count):
            end = data.find(b"\n", offset)
            if end < 0:
                raise RawFileError(f"{path}: truncated at point {point} of {points}")
            words = data[offset:end].decode("latin-1").split()
            offset = end + 1
            if index == 0:
                if not words or words[0] != str(point):
                    raise RawFileError(f"{path}: point {point} is out of order")
                words = words[1:]
            try:
                numbers = [float(part) for word in words for part in word.split(",")]
            except ValueError:
                raise RawFileError(f"{path}: garbled value at point {point}") from None
            if len(numbers) != width:
                raise RawFileError(f"{path}: garbled value at point {point}")
            values[point, index * width:(index + 1) * width] = numbers
    return values, offset


def _integer(path, key, value):
    if not re.fullmatch(r"\s*\d+\s*", value):
        raise RawFileError(f"{path}: '{key}' is not a count: {value.strip()!r}")
    return int(value)
