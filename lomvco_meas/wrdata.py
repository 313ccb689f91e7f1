# ============================================================================
#  wrdata.py  reader for ngspice wrdata files
# ============================================================================

from pathlib import Path

import numpy as np

from .checks import MeasurementError


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(names, data, where):
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasurementError(
                f"{where}: column {name} appears twice (write with 'set wr_singlescale')")

        # ngspice writes a complex vector as two columns of the same name
        if index > 0 and index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def load_wrdata(path):
    """Columns of an ngspice wrdata file, by name, the scale (time, frequency) first.

    The file must be written after 'set wr_singlescale' and 'set wr_vecnames': one header
    line of names, then rows of numbers. A complex vector comes back as one complex array.
    Raises on a missing, empty or ragged file, a non-numeric or non-finite value, and a scale
    that does not increase.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header of names (write with 'set wr_vecnames')")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} columns, the header has {len(names)}")

    # convert in one go and search for the bad token only when that fails
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                if not _is_number(token):
                    raise MeasurementError(f"{path}:{number}: {token!r} is not a number") from None
        raise MeasurementError(f"{path}: rows cannot be read as numbers") from None

    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        number, tokens = rows[int(np.flatnonzero(~finite)[0])]
        raise MeasurementError(f"{path}:{number}: row holds a non-finite value: {' '.join(tokens)}")

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0.0):
        number = rows[int(np.flatnonzero(steps <= 0.0)[0]) + 1][0]
        raise MeasurementError(f"{path}:{number}: {names[0]} does not increase")

    return _columns(names, data, f"{path}:{header_line}")
