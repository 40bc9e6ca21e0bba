"""Template cases: one TOML file each, with the patterns that a bench runs."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .core import ModelError, Template, simulate, worst_settling

KEYS = {"name", "about", "source", "boundary", "step", "steps", "template", "pattern", "basin"}
PATTERN_KEYS = {"name", "initial", "input", "expect"}


@dataclass
class Pattern:
    name: str
    initial: np.ndarray
    inputs: np.ndarray | None = None
    expect: np.ndarray | None = None


@dataclass
class Case:
    name: str
    template: Template
    boundary: float
    step: float
    steps: int
    patterns: list = field(default_factory=list)
    about: str = ""
    basin: dict = field(default_factory=dict)

    def run(self, pattern):
        return simulate(self.template, pattern.initial, pattern.inputs, self.boundary, self.step, self.steps)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such case file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, IsADirectoryError) as error:
        raise ModelError(f"{path}: not a readable TOML case ({error})") from None

    unknown = set(data) - KEYS
    if unknown:
        raise ModelError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("name", "template", "pattern"):
        if key not in data:
            raise ModelError(f"{path}: the case has no {key}")
    template = data["template"]
    if not isinstance(template, dict) or "a" not in template or set(template) - {"a", "b", "z"}:
        raise ModelError(f"{path}: [template] needs a, and may hold b and z only")

    case = Case(
        name=str(data["name"]),
        template=Template.of(template["a"], template.get("b"), template.get("z", 0.0)),
        boundary=_number(data.get("boundary", 0.0), "boundary", path),
        step=_number(data.get("step", 0.01), "step", path),
        steps=data.get("steps", 3000),
        about=data.get("about", ""),
        basin=data.get("basin", {}),
    )
    if not isinstance(case.steps, int):
        raise ModelError(f"{path}: steps must be a whole number")
    if not isinstance(data["pattern"], list) or not data["pattern"]:
        raise ModelError(f"{path}: the case needs at least one [[pattern]]")
    for index, entry in enumerate(data["pattern"]):
        if not isinstance(entry, dict) or "initial" not in entry or set(entry) - PATTERN_KEYS:
            raise ModelError(f"{path}: pattern {index + 1} needs initial, and may hold name, input and expect only")
        try:
            initial = np.atleast_2d(np.asarray(entry["initial"], dtype=float))
            inputs = None if "input" not in entry else np.atleast_2d(np.asarray(entry["input"], dtype=float))
            expect = None if "expect" not in entry else np.atleast_2d(np.asarray(entry["expect"], dtype=float))
        except (TypeError, ValueError):
            raise ModelError(f"{path}: pattern {index + 1} holds something that is not a number grid") from None
        case.patterns.append(Pattern(str(entry.get("name", index + 1)), initial, inputs, expect))
    return case


def _number(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}: {name} must be a number, not {value!r}")
    return float(value)


def _row(values):
    return " ".join(f"{value:+.3f}" for value in values)


def report(path):
    """Settled output and settling time of every pattern of a case; exit status 1 on a missed expectation."""
    case = load(path)
    lines, missed, results = [], 0, []
    for pattern in case.patterns:
        result = case.run(pattern)
        results.append(result)
        verdict = ""
        if pattern.expect is not None:
            if pattern.expect.shape != result.output.shape:
                raise ModelError(f"{path}: pattern {pattern.name} expects shape {pattern.expect.shape}, "
                                 f"its states have {result.output.shape}")
            hit = np.array_equal(np.sign(np.round(result.output, 6)), np.sign(pattern.expect))
            missed += not hit
            verdict = "  as expected" if hit else "  MISSED, expected " + " / ".join(_row(r) for r in pattern.expect)
        lines.append(f"{case.name} {pattern.name}: settles in {result.settling_time:.2f} tau, "
                     f"peak excess {result.peak_excess:.2f}{verdict}")
        lines += [f"    {_row(row)}" for row in result.output]
    worst, _ = worst_settling(results)
    lines.append(f"{case.name}: slowest pattern settles in {worst.settling_time:.2f} tau, "
                 f"largest excess {max(r.peak_excess for r in results):.2f}")
    if missed:
        lines.append(f"{case.name}: {missed} of {len(case.patterns)} patterns missed their expected output")
    return "\n".join(lines), 1 if missed else 0


def basin_report(path, points):
    """Equilibrium reached from every start point of a 2-cell case, rows of x2 from +1 down to -1."""
    from .basin import basin_grid

    case = load(path)
    if case.patterns[0].initial.size != 2:
        raise ModelError(f"{path}: the basin grid needs a 2-cell case")
    grid = basin_grid(case.template, points, case.boundary, case.step, case.steps)
    names = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
    lines = [f"{case.name}: {points} by {points} start grid over [-1, 1], x1 across, x2 from +1 down; "
             "a lower-case letter is next to the boundary"]
    for index, point in enumerate(grid.equilibria):
        lines.append(f"    {names[index]} = ({point[0]:+.3f}, {point[1]:+.3f})")
    for j in reversed(range(points)):
        row = ""
        for i in range(points):
            letter = names[grid.labels[i, j]]
            row += letter.lower() if grid.near_boundary[i, j] else letter
        lines.append(f"    {grid.axis[j]:+.3f}  {row}")
    lines.append(f"{case.name}: {int(grid.near_boundary.sum())} of {points * points} points next to the boundary")
    return "\n".join(lines)
