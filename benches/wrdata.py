from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    numbered = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
                if line.strip()]
    lines = [line for _, line in numbered]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if names[0] != scale or len(names) < 2:
        raise WaveformError(f"{path}: the first line is no header of {scale} and named vectors: {lines[0].strip()}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name repeats")

    rows, numbers = [], []
    for number, line in numbered[1:]:
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} fields where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
            numbers.append(number)
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")

    # Two rows at one printed time are two simulator points that the printed digits
    # could not tell apart, so they are refused rather than merged or reordered.
    stalled = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if len(stalled):
        row = stalled[0] + 1
        if table[row, 0] == table[row - 1, 0]:
            raise WaveformError(f"{path}:{numbers[row]}: {scale} {float(table[row, 0])!r} repeats the row before "
                                f"({len(stalled)} such rows), too few digits printed to tell the points apart")
        raise WaveformError(f"{path}:{numbers[row]}: {scale} falls back from {float(table[row - 1, 0])!r} "
                            f"to {float(table[row, 0])!r}")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise WaveformError(f"{path}: no column {name} (only {', '.join(table)})")
    return table[name]
