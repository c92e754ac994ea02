from collections import Counter
from pathlib import Path

import numpy as np

from ._checks import number_row, read_text
from .errors import InputError


def read(path, names=None, complex_vectors=False):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ngspice writes a complex vector as two columns of the same name (real,
    then imaginary). With complex_vectors=True every column after the scale
    must come in such a pair and is returned as one complex array. Without it
    a name that appears twice is refused, because it cannot be told apart
    from one real vector written twice.

    Names are matched in any case and returned in lower case. With names
    given, exactly those are returned.
    """
    path = Path(path)
    text = read_text(path, "wrdata file")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise InputError(f"{path}: file is empty")

    # header
    header = [name.lower() for name in lines[0][1]]
    if all(_is_number(name) for name in header):
        raise InputError(f"{path}: first line holds no column names (set wr_vecnames before wrdata)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        rows.append(number_row(path, number, fields, len(header)))
    if not rows:
        raise InputError(f"{path}: no rows of data")
    table = np.array(rows)

    if complex_vectors:
        columns = _complex_columns(path, header, table)
    else:
        columns = [(name, table[:, index]) for index, name in enumerate(header)]
    counts = Counter(name for name, _ in columns)
    vectors = dict(columns)

    if isinstance(names, str):
        raise InputError(f"{path}: names must be a list of vector names, not the string {names!r}")
    wanted = list(vectors) if names is None else [name.lower() for name in names]
    if names is not None and not wanted:
        raise InputError(f"{path}: no vector names asked for")
    for name in wanted:
        if name not in vectors:
            raise InputError(f"{path}: no column {name!r} (columns: {' '.join(dict.fromkeys(header))})")
        if counts[name] > 1:
            hint = " (a complex vector gives two columns: read with complex_vectors=True)"
            raise InputError(f"{path}: column {name!r} appears more than once{hint}")
    return {name: vectors[name] for name in wanted}


def _complex_columns(path, header, table):
    columns = [(header[0], table[:, 0])]
    if (len(header) - 1) % 2 or len(header) < 3:
        raise InputError(f"{path}: columns after {header[0]!r} do not form real and imaginary pairs")
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise InputError(
                f"{path}: columns {header[index]!r} and {header[index + 1]!r} are not the"
                " real and imaginary parts of one vector"
            )
        columns.append((header[index], table[:, index] + 1j * table[:, index + 1]))
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
