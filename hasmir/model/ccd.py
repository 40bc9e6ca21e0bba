"""Connected component detection by counting, without integration."""

import numpy as np

TEMPLATE = {"a": [1.0, 2.0, -1.0], "z": 0.0}


def components(row):
    """Number of runs of +1 in a row of +-1."""
    row = np.sign(np.asarray(row, dtype=float)).ravel()
    starts = (row > 0) & np.concatenate(([True], row[:-1] <= 0))
    return int(starts.sum())


def counting_rule(row):
    """Settled CCD row with -1 outside: k components give +1 at cells n, n - 2, ... (k of them)."""
    row = np.asarray(row, dtype=float).ravel()
    settled = -np.ones_like(row)
    count = components(row)
    for index in range(count):
        settled[len(row) - 1 - 2 * index] = 1.0
    return settled
