"""Reader for the tables that ngspice's wrdata writes."""

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the scale (time). A missing file, a missing column or a
    garbled row raises WaveError.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise WaveError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path} has rows of another width than its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} has a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    columns["time"] = table[:, 0]
    for name in names or ():
        if name.lower() not in columns:
            raise WaveError(f"{path} has no column {name}")
    return columns
