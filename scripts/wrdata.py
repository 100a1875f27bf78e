"""ngspice wrdata reader"""

import numpy as np


class DataError(ValueError):
    """A data file that is missing, empty or not in wrdata's form."""


def read(path):
    """Return {name: array} from a file written with wr_singlescale and wr_vecnames.

    A name that heads two neighbouring columns is a complex vector (real, imaginary).
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not header or not rows:
        raise DataError(f"{path}: no header or no data")
    if any(len(row) != len(header) for row in rows):
        raise DataError(f"{path}: rows do not match the header's {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: a value is not finite")

    # Pair complex columns
    vectors, column = {}, 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def need(vectors, name, path=""):
    """The named vector, or a DataError that names what is there."""
    if name.lower() not in vectors:
        raise DataError(f"{path}: no vector {name} (there are {', '.join(vectors)})")
    return vectors[name.lower()]
