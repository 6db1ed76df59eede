from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names, least=2):
    """Read an ngspice wrdata file written with the vectors 'names', in that order.

    wrdata writes the scale before every vector, so a line has 2 * len(names) numbers
    (complex vectors are refused here; write real and imaginary parts as their own vectors).
    Returns the scale and a dict of vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as err:
            raise WaveformError(f"{path}:{number}: not a number") from err
    if len(rows) < least:
        raise WaveformError(f"{path}: {len(rows)} points, expected at least {least}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value that is not finite")
    scale = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], scale):
            raise WaveformError(f"{path}: scales of the vectors differ")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
