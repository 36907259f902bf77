"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path, names=None, scale="time"):
    """Columns by name; the first column is the scale, which must rise.

    With names given, the header must be exactly the scale and those names.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not lines:
        raise WaveError(f"{path} is empty")

    header = lines[0].split()
    if names is not None:
        expected = [scale, *names]
        if [name.lower() for name in header] != [name.lower() for name in expected]:
            raise WaveError(f"{path}: header {header} is not {expected}")
    elif not header or header[0].lower() != scale:
        raise WaveError(f"{path}: header does not start with {scale}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: {scale} does not rise")
    return {name: data[:, column] for column, name in enumerate(header)}
