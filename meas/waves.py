"""Waveform files"""

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of name -> array.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`,
    so it holds one header line of names and then one row of numbers per
    time point. The scale column is returned as "time" whatever its header.
    """
    # Read header and rows
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line of names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names} (set wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")

    # Parse numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # Check the scale
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0)) + 3
        raise ValueError(f"{path}:{bad}: time does not increase")

    waves = {"time": time}
    for index, name in enumerate(names[1:], start=1):
        waves[name] = data[:, index]
    return waves
