from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = Path(path)
        self.problem = problem


def read_raw(path, names=None):
    """Return the transient plot of an ngspice raw file (binary or ASCII, real) as arrays by vector name.

    The dict always holds 'time'. With names given it holds those vectors too, keyed as the
    caller spelled them, and a bare node (out) or a branch (vdd#branch) finds v(out) or i(vdd).
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "no such file") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(path, "file is empty")

    # PLOTS IN FILE ORDER
    plots = []
    offset = 0
    while offset < len(data):
        title, columns, offset = _read_plot(data, offset, path)
        plots.append((title, columns))
        offset = _skip_blank(data, offset)
    transient = next((columns for _, columns in plots if "time" in columns), None)
    if transient is None:
        found = ", ".join(title for title, _ in plots)
        raise RawFileError(path, f"no transient plot (found {found})")

    # TIME AXIS
    time = transient["time"]
    if time.size < 2:
        raise RawFileError(path, f"transient plot has {time.size} time points")
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        k = backwards[0]
        raise RawFileError(path, f"time does not increase at point {k + 1} "
                                 f"({time[k]:.6e} s, then {time[k + 1]:.6e} s)")

    if names is None:
        return dict(transient)
    result = {"time": time}
    missing = []
    for name in names:
        key = _find(transient, name)
        if key is None:
            missing.append(name)
        else:
            result[name] = transient[key]
    if missing:
        raise RawFileError(path, f"no vector {', '.join(missing)} in the transient plot "
                                 f"(it holds {', '.join(transient)})")
    return result


def _find(columns, name):
    key = name.strip().lower()
    if key.endswith("#branch"):
        key = f"i({key[:-len('#branch')]})"
    for candidate in (key, f"v({key})"):
        if candidate in columns:
            return candidate
    return None


def _skip_blank(data, offset):
    while offset < len(data) and data[offset:offset + 1] in b" \t\r\n":
        offset += 1
    return offset


def _read_plot(data, offset, path):
    # HEADER
    fields = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(path, "header is truncated (no Binary: or Values: line)")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.strip() in ("Binary:", "Values:"):
            encoding = line.strip()
            break
        if not line.strip():
            continue
        if in_variables and line[:1] in (" ", "\t"):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(variables)):
                raise RawFileError(path, f"garbled variable line {line.strip()!r}")
            variables.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"garbled header line {line[:60]!r}")
        in_variables = key == "Variables"
        fields[key] = value.strip()

    if "Title" not in fields:
        raise RawFileError(path, "header has no Title line")
    title = fields.get("Plotname", fields["Title"])
    if "complex" in fields.get("Flags", "").lower():
        raise RawFileError(path, f"plot {title!r} is complex, only real plots are read")
    count = _header_count(fields, "No. Variables", path)
    points = _header_count(fields, "No. Points", path)
    if count < 1 or len(variables) != count:
        raise RawFileError(path, f"header declares {count} variables but lists {len(variables)}")

    # DATA
    if encoding == "Binary:":
        size = points * count * 8
        if offset + size > len(data):
            raise RawFileError(path, f"data is truncated ({len(data) - offset} of {size} bytes "
                                     f"for {points} points)")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
        values = values.reshape(points, count)
        offset += size
        if offset < len(data) and not data[offset:].lstrip().startswith(b"Title:"):
            raise RawFileError(path, f"{len(data) - offset} stray bytes after the data")
    else:
        end = data.find(b"\nTitle:", offset)
        end = len(data) if end < 0 else end + 1
        tokens = data[offset:end].split()
        expected = points * (count + 1)
        if len(tokens) != expected:
            state = "truncated" if len(tokens) < expected else "longer than declared"
            raise RawFileError(path, f"data is {state} ({len(tokens)} of {expected} values "
                                     f"for {points} points)")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise RawFileError(path, "data holds a value that is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawFileError(path, "point indices in the data are out of order")
        values = table[:, 1:]
        offset = end

    if not np.all(np.isfinite(values)):
        raise RawFileError(path, f"plot {title!r} holds values that are not finite")
    columns = {name: values[:, k].copy() for k, name in enumerate(variables)}
    return title, columns, offset


def _header_count(fields, key, path):
    if key not in fields:
        raise RawFileError(path, f"header has no {key} line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(path, f"header {key} is {fields[key]!r}, not a count") from None
    if value < 0:
        raise RawFileError(path, f"header {key} is negative")
    return value
