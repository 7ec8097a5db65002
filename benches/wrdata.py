from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if names[0] != scale or len(names) < 2:
        raise WaveformError(f"{path}: the first line is no header of {scale} and named vectors: {lines[0].strip()}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name repeats")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise WaveformError(f"{path}: no column {name} (only {', '.join(table)})")
    return table[name]
