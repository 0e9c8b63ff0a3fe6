from pathlib import Path

import numpy as np

TOTAL_TOLERANCE = 0.02                  # device totals against ngspice's own output noise


class NoiseError(RuntimeError):
    pass


# READING .noise OUTPUT

def read_noise(path):
    """(frequency, {vector: density}) from an ASCII raw file of ngspice's noise1 plot.

    Densities are V/sqrt(Hz) as ngspice writes them. Raises on a missing, empty, truncated or
    garbled file.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such noise file") from None
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise NoiseError(f"{path}: not an ASCII raw file (no Variables or Values section)")
    head, values = text.split("\nValues:", 1)
    fields = {}
    for line in head.split("\nVariables:", 1)[0].splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "noise" not in fields.get("Plotname", "").lower():
        raise NoiseError(f"{path}: plot {fields.get('Plotname')!r} is not a noise spectrum")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in the header") from None
    names = []
    for line in head.split("\nVariables:", 1)[1].splitlines():
        if not line.strip():
            continue
        parts = line.strip("\n").split("\t")
        parts = [part for part in parts if part != ""]
        if len(parts) < 3:
            raise NoiseError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(parts[1].lower())
    if len(names) != count or not names or names[0] != "frequency":
        raise NoiseError(f"{path}: {len(names)} variables read, the header gives {count}, "
                         f"first {names[:1]}")
    if points < 2:
        raise NoiseError(f"{path}: the spectrum has {points} points")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers, {points} points of {count} vectors need "
                         f"{points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: values that are not finite")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    frequency = table[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies do not rise from above zero")
    columns = {name: table[:, k + 1] for k, name in enumerate(names) if k}
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no onoise_spectrum")
    return frequency, columns


def device_path(vector):
    """Instance path of a device's noise vector: onoise_n.xbias.xma1.nsg13_lv_nmos -> xbias.xma1.nsg13_lv_nmos."""
    name = vector[len("onoise_"):]
    head, _, rest = name.partition(".")
    return rest if len(head) == 1 and rest else name


def device_totals(columns):
    """{device path: density} of each device's total, without its partial sources."""
    names = {name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        partial = any(name[:k] in names for k in range(len(name)) if name[k] == "_")
        if not partial:
            totals[device_path(name)] = columns[name]
    if not totals:
        raise NoiseError("the noise run lists no device contributions")
    return totals


def group_of(path, groups):
    """Label of the first group whose prefixes match a device path."""
    label = next((label for label, prefixes in groups.items()
                  if any(path.startswith(prefix) for prefix in prefixes)), None)
    if label is None:
        raise NoiseError(f"device {path} belongs to no group")
    return label


def grouped_psd(columns, groups):
    """{group: PSD in V^2/Hz} from the device totals; groups maps a label to path prefixes, tried
    in order, and a device that matches none goes to the label of the prefix "".

    The device totals must add up to ngspice's output noise, so that a lost device shows, and
    every group must hold a device, so that a renamed one shows.
    """
    totals = device_totals(columns)
    result = {label: np.zeros_like(columns["onoise_spectrum"]) for label in groups}
    members = {label: 0 for label in groups}
    for path, density in totals.items():
        label = group_of(path, groups)
        result[label] = result[label] + density**2
        members[label] += 1
    empty = [label for label, count in members.items() if not count]
    if empty:
        raise NoiseError(f"no device in group {', '.join(empty)}")
    summed = sum(result.values())
    output = columns["onoise_spectrum"] ** 2
    error = np.max(np.abs(summed - output) / np.maximum(output, 1e-300))
    if error > TOTAL_TOLERANCE:
        raise NoiseError(f"device contributions add up {100 * error:.1f}% away from the output noise")
    return result
