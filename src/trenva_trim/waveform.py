import math

import numpy as np


class WaveformError(ValueError):
    pass


def _text(path, kind="a text file"):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not {kind}") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None


def _lines(path):
    text = _text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            rows.append((number, stripped.split()))
    if not rows:
        raise WaveformError(f"{path}: file is empty")
    return rows


def _numbers(path, number, fields):
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise WaveformError(f"{path}:{number}: field {field!r} is not a number") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: field {field!r} is not finite")
        values.append(value)
    return values


def _matrix(path, rows, width):
    data = []
    for number, fields in rows:
        if len(fields) != width:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns where {width} are expected"
            )
        data.append(_numbers(path, number, fields))
    if not data:
        raise WaveformError(f"{path}: no data rows")
    return np.array(data, dtype=float)


def _is_numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, count):
    if count < 1:
        raise WaveformError("count must be at least 1")
    matrix = _matrix(path, _lines(path), 2 * count)
    scale = matrix[:, 0]
    for index in range(1, count):
        other = matrix[:, 2 * index]
        if not np.allclose(other, scale, rtol=1e-9, atol=0.0):
            raise WaveformError(f"{path}: scale of vector {index + 1} differs from the first")
    return scale, [matrix[:, 2 * index + 1] for index in range(count)]


def read_table(path):
    rows = _lines(path)
    number, header = rows[0]
    if any(_is_numeric(name) for name in header):
        raise WaveformError(f"{path}:{number}: header line expected, found numbers")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:{number}: header repeats a column name")
    matrix = _matrix(path, rows[1:], len(header))
    return {name: matrix[:, index] for index, name in enumerate(header)}


def read_columns(path, names):
    names = list(names)
    if not names:
        raise WaveformError("no column names given")
    number, first = _lines(path)[0]

    if all(_is_numeric(field) for field in first):
        # wrdata has no header, so the first name is taken as the scale
        if len(names) < 2:
            raise WaveformError("wrdata needs a scale name and at least one vector name")
        scale, vectors = read_wrdata(path, len(names) - 1)
        return dict(zip(names, [scale, *vectors]))

    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)}")
    return {name: table[name] for name in names}


def _raw_count(path, fields, key):
    if key not in fields:
        raise WaveformError(f"{path}: header lacks '{key}'")
    try:
        count = int(fields[key])
    except ValueError:
        raise WaveformError(f"{path}: '{key}' is not a whole number: {fields[key]!r}") from None
    if count < 1:
        raise WaveformError(f"{path}: '{key}' is {count}")
    return count


def read_raw(path):
    lines = _text(path, "an ascii raw file").splitlines()

    fields = {}
    start = None
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            continue
        if key == "Binary":
            raise WaveformError(f"{path}: binary raw file, ascii expected")
        if key == "Variables":
            start = number + 1
            break
        fields[key] = value.strip()
    if start is None:
        raise WaveformError(f"{path}: no 'Variables:' line")
    if "complex" in fields.get("Flags", ""):
        raise WaveformError(f"{path}: complex data, real expected")
    width = _raw_count(path, fields, "No. Variables")
    points = _raw_count(path, fields, "No. Points")

    names = []
    for index in range(width):
        row = start + index
        parts = lines[row].split() if row < len(lines) else []
        if len(parts) < 2 or parts[0] != str(index):
            raise WaveformError(f"{path}:{row + 1}: variable {index} expected")
        names.append(parts[1])
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a variable name is repeated")
    marker = start + width
    if marker >= len(lines) or lines[marker].strip() != "Values:":
        raise WaveformError(f"{path}:{marker + 1}: 'Values:' expected")

    tokens = " ".join(lines[marker + 1:]).split()
    if len(tokens) != points * (width + 1):
        raise WaveformError(
            f"{path}: {len(tokens)} values where {points} points of {width} variables need "
            f"{points * (width + 1)}"
        )
    values = np.empty((points, width))
    for point in range(points):
        group = tokens[point * (width + 1):(point + 1) * (width + 1)]
        if group[0] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered {group[0]!r}")
        for column, field in enumerate(group[1:]):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}: point {point}, {names[column]}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: point {point}, {names[column]} is not finite")
            values[point, column] = value
    return names, values
