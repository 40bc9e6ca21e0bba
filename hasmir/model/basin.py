"""Equilibria of a 2-cell block from a grid of start states."""

from dataclasses import dataclass

import numpy as np

from .core import ModelError, simulate


@dataclass
class BasinGrid:
    axis: np.ndarray          # start values of each cell
    equilibrium: np.ndarray   # (points, points, 2) settled states
    labels: np.ndarray        # (points, points) index into the distinct equilibria
    near_boundary: np.ndarray # (points, points) bool
    equilibria: list


def basin_grid(template, points=7, boundary=0.0, step=0.01, steps=3000):
    """Settle the two cells from every grid point of [-1, 1] by [-1, 1]."""
    if not isinstance(points, int) or points < 2:
        raise ModelError(f"the basin grid needs 2 or more points a side, not {points!r}")
    axis = np.linspace(-1.0, 1.0, points)
    equilibrium = np.empty((points, points, 2))
    for i, first in enumerate(axis):
        for j, second in enumerate(axis):
            equilibrium[i, j] = simulate(template, [first, second], boundary=boundary, step=step, steps=steps).output[0]

    # Equilibria a tolerance apart are one.
    rounded = np.round(equilibrium, 3)
    equilibria = sorted({tuple(point) for point in rounded.reshape(-1, 2)})
    labels = np.array([[equilibria.index(tuple(rounded[i, j])) for j in range(points)] for i in range(points)])

    # A point is next to the boundary when a grid neighbour settles elsewhere.
    near = np.zeros((points, points), dtype=bool)
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        shifted = np.full((points + 2, points + 2), -1)
        shifted[1:-1, 1:-1] = labels
        neighbour = shifted[1 + di:1 + di + points, 1 + dj:1 + dj + points]
        near |= (neighbour >= 0) & (neighbour != labels)
    return BasinGrid(axis, equilibrium, labels, near, equilibria)
