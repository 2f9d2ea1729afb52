"""Reader for ngspice wrdata text files."""

from pathlib import Path

import numpy as np


def read_wrdata(path, single_scale=False):
    """Return (time, values) from an ngspice wrdata file.

    By default every vector is written with its own time column (t v1 t v2 ...)
    and the time columns must agree. With ``set wr_singlescale`` the file holds
    one time column (t v1 v2 ...); pass single_scale=True for that layout.
    values has one column a vector.
    """
    path = Path(path)
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric line: {line.strip()[:60]}") from None
            if len(rows[-1]) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, expected {len(rows[0])}")
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value is not finite")

    if single_scale:
        if table.shape[1] < 2:
            raise ValueError(f"{path}: needs a time column and at least one vector")
        time, values = table[:, 0], table[:, 1:]
    else:
        if table.shape[1] < 2 or table.shape[1] % 2:
            raise ValueError(f"{path}: {table.shape[1]} columns is not time and value pairs")
        scales = table[:, 0::2]
        if not np.array_equal(scales, np.repeat(scales[:, :1], scales.shape[1], axis=1)):
            raise ValueError(f"{path}: vectors do not share one time axis")
        time, values = scales[:, 0], table[:, 1::2]

    # ngspice can accept two steps at one instant near a breakpoint; keep the later one
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError(f"{path}: time axis is not increasing")
    keep = np.append(step > 0, True)
    time, values = time[keep], values[keep]
    if len(time) < 2:
        raise ValueError(f"{path}: time axis is not increasing (fewer than two distinct points)")
    return time, values
