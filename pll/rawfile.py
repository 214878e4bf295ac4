# =============================================================================
# rawfile.py           ngspice raw file reader, binary and ASCII
# =============================================================================
from pathlib import Path

import numpy as np

from pll.measure import MeasureError

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions",
               "option"}


def read_raw(path, vectors=None):
    """Real transient data of a one-plot ngspice raw file, as arrays keyed by lower-case vector name.

    With `vectors`, only time and those vectors come back, and a bare node name also finds v(name).
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None

    lines, body, binary = _split(path, data)
    names, points = _header(path, lines)
    if binary:
        table = _binary_values(path, body, len(names), points)
    else:
        table = _ascii_values(path, body, len(names), points)
    columns = {name: table[:, column].copy() for column, name in enumerate(names)}
    return columns if vectors is None else _select(path, columns, vectors)


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

def _split(path, data):
    position = 0
    lines = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no 'Binary:' or 'Values:' line, the header is truncated or not a raw file")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            return lines, data[position:], line == "Binary:"
        lines.append(line)


def _header(path, lines):
    fields = {}
    variables = []
    for number, line in enumerate(lines):
        key, colon, text = line.partition(":")
        key = key.strip().lower()
        if key == "variables" and colon:
            variables = ([text] if text.strip() else []) + lines[number + 1:]
            break
        if not colon or key not in HEADER_KEYS:
            raise MeasureError(f"{path}: header line not understood: {line!r}")
        fields.setdefault(key, text.strip())

    flags = set(fields.get("flags", "").lower().split())
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data, only real transient data is read")
    if "real" not in flags or not flags <= {"real", "padded", "unpadded"}:
        raise MeasureError(f"{path}: flags not understood: {fields.get('flags')!r}")
    if "dimensions" in fields:
        raise MeasureError(f"{path}: multi-dimensional plot, only one transient is read")

    count = _integer(path, fields, "no. variables")
    points = _integer(path, fields, "no. points")
    if len(variables) != count:
        raise MeasureError(f"{path}: header lists {len(variables)} variables, expected {count}")
    names = []
    for number, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise MeasureError(f"{path}: variable line not understood: {line!r}")
        names.append(words[1].lower())
    if names[0] != "time":
        raise MeasureError(f"{path}: the scale is {names[0]!r}, not time, so this is no transient")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice")
    return names, points


def _integer(path, fields, key):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: '{key}' missing or not an integer") from None
    if value < 1:
        raise MeasureError(f"{path}: '{key}' is {value}")
    return value


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

def _binary_values(path, body, count, points):
    expected = 8 * count * points
    if len(body) < expected:
        raise MeasureError(f"{path}: truncated, {len(body)} of {expected} data bytes")
    if len(body) > expected:
        raise MeasureError(f"{path}: {len(body) - expected} bytes after the data (a second plot is not read)")
    return np.frombuffer(body, dtype=np.float64).reshape(points, count)


def _ascii_values(path, body, count, points):
    text = body.decode("latin-1")
    words = text.split()
    expected = (count + 1) * points
    # every value line ends in a newline, so a file cut inside its last number still shows
    if len(words) < expected or not text.rstrip(" \t").endswith("\n"):
        raise MeasureError(f"{path}: truncated, {len(words)} of {expected} values")
    if len(words) > expected:
        raise MeasureError(f"{path}: text after the data (a second plot is not read)")

    rows = np.array(words, dtype=object).reshape(points, count + 1)
    if list(rows[:, 0]) != [str(number) for number in range(points)]:
        raise MeasureError(f"{path}: point numbers out of sequence")
    try:
        return rows[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a real number") from None


def _select(path, columns, vectors):
    chosen = {"time": columns["time"]}
    for name in vectors:
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in columns:
                chosen[key] = columns[candidate]
                break
        else:
            raise MeasureError(f"{path}: no vector {name!r} (has {', '.join(columns)})")
    return chosen
