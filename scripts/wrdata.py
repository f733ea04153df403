"""Reader of ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WrdataError(Exception):
    pass


def read_wrdata(path, names):
    """Read a wrdata file holding one (abscissa, value) pair per vector, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WrdataError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WrdataError(f"{path}: expected {2 * len(names)} columns and two rows at least, "
                          f"found {table.shape[1]} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: a value is not finite")
    abscissa = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], abscissa):
            raise WrdataError(f"{path}: the abscissa columns disagree")
    if np.any(np.diff(abscissa) <= 0):
        raise WrdataError(f"{path}: the abscissa does not rise")
    return abscissa, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
