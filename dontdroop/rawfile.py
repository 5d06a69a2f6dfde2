from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file or a vector in it that cannot be used."""


_HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "option", "offset", "variables", "values", "binary"}
_FLAG_WORDS = {"real", "complex", "forward", "log", "padded", "unpadded"}


def read(path, plot=0):
    """Return the vectors of one plot (the first by default) keyed by lower-case name."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error})") from error
    if not content:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(content):
        data, position = _read_plot(content, position, path)
        plots.append(data)
        while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1

    if not isinstance(plot, (int, np.integer)) or plot < 0 or plot >= len(plots):
        raise RawFileError(f"{path}: plot index {plot!r} not in the file's {len(plots)} plots")
    return plots[plot]


def vector(data, name):
    """Return data[name] or raise RawFileError naming the missing vector."""
    key = name.lower()
    if key not in data:
        raise RawFileError(f"vector {name!r} not in raw data (has {', '.join(sorted(data))})")
    return data[key]


def _next_line(content, position, path):
    if position >= len(content):
        raise RawFileError(f"{path}: file ends inside a plot")
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        text = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: garbled header") from error
    return text, end + 1


def _read_plot(content, position, path):
    header = {}
    names = []
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line!r}")
        header[key] = value.strip()

        if key == "variables":
            count = _count(header, "no. variables", path)
            for index in range(count):
                line, position = _next_line(content, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {line!r}")
                names.append(fields[1].lower())
        elif key in ("values", "binary"):
            break

    if "title" not in header or not names:
        raise RawFileError(f"{path}: header without title or variables")
    flags = header.get("flags", "").lower().split()
    if not flags or not set(flags) <= _FLAG_WORDS or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: unknown flags {header.get('flags')!r}")
    is_complex = "complex" in flags
    points = _count(header, "no. points", path)

    if key == "binary":
        values, position = _binary_values(content, position, len(names), points, is_complex, path)
    else:
        values, position = _ascii_values(content, position, len(names), points, is_complex, path)

    data = {}
    for index, name in enumerate(names):
        data[name] = values[:, index].copy()
    scale = names[0]
    if is_complex and np.all(data[scale].imag == 0):
        data[scale] = data[scale].real.copy()
    return data, position


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: missing or garbled {key!r}") from error
    if value < 1:
        raise RawFileError(f"{path}: {key!r} is {value}")
    return value


def _binary_values(content, position, variables, points, is_complex, path):
    dtype = np.dtype("<c16") if is_complex else np.dtype("<f8")
    size = dtype.itemsize * variables * points
    if position + size > len(content):
        raise RawFileError(f"{path}: binary data holds fewer than the {points} points declared")
    values = np.frombuffer(content, dtype=dtype, count=variables * points, offset=position)
    values = values.reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in binary data")
    return values, position + size


def _parse_number(token, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError(token)
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value {token!r}") from error
    if not np.isfinite(value):
        raise RawFileError(f"{path}: non-finite value {token!r}")
    return value


def _ascii_values(content, position, variables, points, is_complex, path):
    values = np.zeros((points, variables), dtype=complex if is_complex else float)
    point = 0
    column = 0
    while point < points:
        if position >= len(content):
            raise RawFileError(f"{path}: ASCII data ends after {point} of {points} points")
        line, position = _next_line(content, position, path)
        fields = line.split()
        if not fields:
            continue
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise RawFileError(f"{path}: expected point {point}, got {line!r}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise RawFileError(f"{path}: garbled value line {line!r}")
        values[point, column] = _parse_number(fields[0], is_complex, path)
        column += 1
        if column == variables:
            column = 0
            point += 1

    # the next non-blank line must start a plot or end the file
    probe = position
    while probe < len(content) and content[probe:probe + 1] in (b"\n", b"\r", b" ", b"\t"):
        probe += 1
    if probe < len(content) and not content[probe:probe + 6] == b"Title:":
        raise RawFileError(f"{path}: more ASCII data than the {points} points declared")
    return values, position
