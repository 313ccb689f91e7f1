# ============================================================================
#  rawfile.py  reader for ngspice ASCII raw files and noise sums
# ============================================================================

from pathlib import Path

import numpy as np

from .checks import MeasurementError

def _read_raw(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            variables_at = number
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no 'Variables:' section")

    if "complex" in header.get("Flags", ""):
        raise MeasurementError(f"{path}: complex plots are not read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header lacks the variable or point count") from error
    if count < 2 or points < 1:
        raise MeasurementError(f"{path}: {count} variables and {points} points")

    names = []
    for offset in range(1, count + 1):
        fields = lines[variables_at + offset].split() if variables_at + offset < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset - 1):
            raise MeasurementError(f"{path}:{variables_at + offset + 1}: variable {offset - 1} expected")
        names.append(fields[1])

    values_at = variables_at + count + 1
    if values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise MeasurementError(f"{path}: no 'Values:' section after the variables")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasurementError(
            f"{path}: {len(tokens)} values, {points} points of {count} variables need {points * (count + 1)}")

    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: a value is not a number") from error
    if [int(index) for index in table[:, 0]] != list(range(points)):
        raise MeasurementError(f"{path}: point indices are out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, data[:, index])
    return vectors, names, data


def load_raw(path):
    """Real vectors of a one-plot ngspice ASCII raw file, by name in file order.

    Written with 'set filetype=ascii' and 'write FILE'. Names that repeat (ngspice writes
    some noise sub-sources twice) keep their first column. Raises on a missing or binary
    file, a missing section, a wrong count of variables or values, or a non-finite value.
    """
    return _read_raw(path)[0]


def load_noise_raw(path):
    """Noise densities of an ngspice ASCII raw file, repeated names summed in power.

    PSP names two of its sub-sources alike (the flicker noise of the channel and of its
    edge, for one), so each name's columns are added as powers. Raises as load_raw does.
    """
    _, names, data = _read_raw(path)
    power = {}
    for index, name in enumerate(names):
        power[name] = power.get(name, 0.0) + data[:, index] ** 2
    vectors = {name: np.sqrt(value) for name, value in power.items()}
    if "frequency" in vectors:
        vectors["frequency"] = data[:, names.index("frequency")]
    return vectors


def device_noise(vectors, prefix):
    """Output noise density (V/sqrt(Hz)) of the devices whose path starts with prefix.

    ngspice names a device's whole contribution onoise_<path> and its parts
    onoise_<path>_<part>; only the whole ones are summed, in power. Raises when no
    device matches, so a renamed block cannot read as silent.
    """
    key = "onoise_" + prefix
    matching = sorted(name for name in vectors if name.startswith(key))
    wholes = [name for name in matching
              if not any(name.startswith(other + "_") for other in matching if other != name)]
    if not wholes:
        raise MeasurementError(f"no noise contribution under {prefix!r}")
    return named_noise(vectors, [name[len("onoise_"):] for name in wholes]), wholes


def named_noise(vectors, devices):
    """Output noise density (V/sqrt(Hz)) summed in power over the named devices.

    Each device must have its whole contribution onoise_<device> in the plot; a missing
    one raises, as does an empty list.
    """
    if not devices:
        raise MeasurementError("no device named for the noise sum")
    missing = [device for device in devices if "onoise_" + device not in vectors]
    if missing:
        raise MeasurementError(f"no noise contribution for {missing[0]!r} ({len(missing)} missing)")
    power = sum(np.asarray(vectors["onoise_" + device], dtype=float) ** 2 for device in devices)
    return np.sqrt(power)
