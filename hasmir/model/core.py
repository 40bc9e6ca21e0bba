"""Forward Euler integration of the full-range state equation, in units of tau."""

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    """The model was given a case it can't integrate, or the case did not settle."""


@dataclass(frozen=True)
class Template:
    """Feedback a, control b (3 by 3, centre in the middle) and the bias z."""

    a: np.ndarray
    b: np.ndarray
    z: float = 0.0

    @classmethod
    def of(cls, a, b=None, z=0.0):
        a = _kernel(a, "a")
        b = np.zeros((3, 3)) if b is None else _kernel(b, "b")
        return cls(a, b, float(z))

    @property
    def drive_sum(self):
        """S, the sum of every weight's magnitude and z's."""
        return float(np.abs(self.a).sum() + np.abs(self.b).sum() + abs(self.z))


@dataclass
class Result:
    trajectory: np.ndarray   # (steps + 1, rows, columns)
    output: np.ndarray       # settled states, in [-1, 1]
    settling_time: float     # tau
    step: float
    peak_excess: float       # largest drive past the bound on a clamped cell, in units of the leak at x = 1


def _kernel(values, name):
    kernel = np.asarray(values, dtype=float)
    if kernel.shape == (3,):
        kernel = np.vstack([np.zeros(3), kernel, np.zeros(3)])
    if kernel.shape != (3, 3) or not np.all(np.isfinite(kernel)):
        raise ModelError(f"template {name} must be 3 by 3 (or one row of 3) finite numbers, not {values!r}")
    return kernel


def stability_limit(template):
    """Largest step that keeps every linear mode of the Euler update monotone.

    The eigenvalues of the linear part lie within abs(a_c - 1) + sum of abs(neighbour weights) of zero
    (Gershgorin), and a step below the inverse of that bound never overshoots.
    """
    a = template.a
    bound = abs(a[1, 1] - 1.0) + np.abs(a).sum() - abs(a[1, 1])
    return np.inf if bound == 0 else 1.0 / bound


def _grid(values, name, shape=None):
    grid = np.asarray(values, dtype=float)
    if grid.ndim == 1:
        grid = grid[np.newaxis, :]
    if grid.ndim != 2 or grid.size == 0 or not np.all(np.isfinite(grid)):
        raise ModelError(f"{name} must be a non-empty row or grid of numbers")
    if shape is not None and grid.shape != shape:
        raise ModelError(f"{name} has shape {grid.shape}, the initial states {shape}")
    return grid


def _neighbours(grid, kernel, boundary):
    """Sum over the 3 by 3 neighbourhood of kernel times grid, with boundary outside."""
    rows, columns = grid.shape
    padded = np.full((rows + 2, columns + 2), float(boundary))
    padded[1:-1, 1:-1] = grid
    total = np.zeros_like(grid)
    for i in range(3):
        for j in range(3):
            if kernel[i, j]:
                total += kernel[i, j] * padded[i:i + rows, j:j + columns]
    return total


def simulate(template, initial, inputs=None, boundary=0.0, step=0.01, steps=2000, tolerance=1e-3):
    """States from initial under the template, stepped with forward Euler and clamped to [-1, 1].

    Inputs and the boundary value (the state and input of every cell outside the array) default to 0.
    The settling time is the time after which no state is more than tolerance from its final value.
    """
    if not isinstance(template, Template):
        raise ModelError("the template must be a Template")
    state = np.clip(_grid(initial, "initial states"), -1.0, 1.0)
    inputs = np.zeros_like(state) if inputs is None else _grid(inputs, "inputs", state.shape)
    limit = stability_limit(template)
    if not (isinstance(step, (int, float)) and 0 < step < limit):
        raise ModelError(f"step {step!r} tau is outside (0, {limit:.4g}), the stability limit of this template")
    if not (isinstance(steps, int) and steps >= 1):
        raise ModelError(f"steps must be a whole number of 1 or more, not {steps!r}")

    fixed = _neighbours(inputs, template.b, boundary) + template.z
    trajectory = np.empty((steps + 1, *state.shape))
    trajectory[0] = state
    excess = 0.0
    for n in range(steps):
        rate = -state + _neighbours(state, template.a, boundary) + fixed
        bound = np.abs(state) >= 1.0
        if bound.any():
            excess = max(excess, float(np.max(np.sign(state[bound]) * rate[bound])))
        state = np.clip(state + step * rate, -1.0, 1.0)
        trajectory[n + 1] = state

    final = trajectory[-1]
    if np.max(np.abs(final - trajectory[-2])) / step > tolerance:
        raise ModelError(f"the states still move after {steps} steps of {step} tau; give more steps")
    far = np.flatnonzero(np.max(np.abs(trajectory - final).reshape(steps + 1, -1), axis=1) > tolerance)
    settling = 0.0 if far.size == 0 else (far[-1] + 1) * step
    return Result(trajectory, final, float(settling), float(step), excess)


def worst_settling(results):
    """The result that settles last, and its time."""
    results = list(results)
    if not results:
        raise ModelError("no results to compare")
    worst = max(results, key=lambda result: result.settling_time)
    return worst, worst.settling_time
