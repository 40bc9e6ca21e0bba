import itertools
import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from hasmir.model import ModelError, Result, Template, simulate, stability_limit, worst_settling
from hasmir.model import cases
from hasmir.model.basin import basin_grid
from hasmir.model.ccd import TEMPLATE, components, counting_rule

CCD = Template.of(TEMPLATE["a"], z=TEMPLATE["z"])
CASES = sorted((ROOT / "tests/cases").glob("*.toml"))


def levels(text):
    return [1.0 if bit == "1" else -1.0 for bit in text]


def bits(states):
    return "".join("1" if value > 0 else "0" for value in np.ravel(states))


TABLE7 = tomllib.loads((ROOT / "tests/fixtures/table7.toml").read_text())["rows"]


@pytest.mark.parametrize("row", TABLE7, ids=[row["initial"] for row in TABLE7])
def test_table7_of_the_report_with_zero_outside_the_row(row):
    result = simulate(CCD, levels(row["initial"]), boundary=0.0, step=0.02, steps=1000)
    assert bits(result.output) == row["steady"]


def test_counting_rule_agrees_with_the_model_on_all_256_rows():
    slowest = 0.0
    for pattern in itertools.product((-1.0, 1.0), repeat=8):
        result = simulate(CCD, pattern, boundary=-1.0, step=0.02, steps=600)
        assert np.array_equal(result.output[0], counting_rule(pattern)), pattern
        slowest = max(slowest, result.settling_time)
    assert 7.0 < slowest < 9.0


def test_components_are_runs_of_high_cells():
    assert [components(levels(text)) for text in ("00000000", "11111111", "10000001", "01010101", "0110")] == [0, 1, 2, 4, 1]
    assert bits(counting_rule(levels("01101100"))) == "00000101"


def test_free_decay_matches_the_exponential():
    # With no weights x' = -x, so x(1 tau) = 0.5 / e; Euler with h = 0.001 is within 0.1 %.
    result = simulate(Template.of([0, 0, 0]), [0.5], step=0.001, steps=1000, tolerance=1.0)
    assert result.output[0, 0] == pytest.approx(0.5 / math.e, rel=1e-3)


def test_step_past_the_stability_limit_fails_and_just_below_runs():
    limit = stability_limit(CCD)
    assert limit == pytest.approx(1 / 3)
    with pytest.raises(ModelError, match="stability limit"):
        simulate(CCD, levels("0110"), step=limit * 1.001, steps=100)
    simulate(CCD, levels("0110"), boundary=-1.0, step=limit * 0.999, steps=200)


@pytest.mark.parametrize("step, steps", [(0.0, 10), (-0.01, 10), (0.01, 0), (0.01, 2.5)])
def test_bad_step_or_count_fails(step, steps):
    with pytest.raises(ModelError):
        simulate(CCD, [1.0, -1.0], step=step, steps=steps)


def test_a_case_that_has_not_settled_fails():
    with pytest.raises(ModelError, match="still move"):
        simulate(CCD, levels("10000000"), boundary=-1.0, step=0.01, steps=100)


def test_peak_excess_of_the_drive_limit_and_row_excess_cases():
    # At x = +1 with centre 4 and z = 4 the drive is -1 + 4 + 4 = 7; in -1 +1 +1 -1 it is -1 + 2 + 1 + 1 = 3.
    assert simulate(Template.of([0, 4, 0], z=4.0), [-1.0], steps=1000).peak_excess == pytest.approx(7.0)
    assert simulate(CCD, levels("0110"), boundary=-1.0, steps=1000).peak_excess == pytest.approx(3.0)


def fake(time):
    return Result(np.zeros((1, 1, 1)), np.zeros((1, 1)), time, 0.01, 0.0)


@pytest.mark.parametrize("times", [(2.0, 5.0), (5.0, 2.0), (1.0, 5.0, 3.0)])
def test_worst_settling_is_the_slowest_in_any_order(times):
    worst, time = worst_settling([fake(t) for t in times])
    assert time == 5.0 and worst.settling_time == 5.0


def test_worst_settling_of_nothing_fails():
    with pytest.raises(ModelError):
        worst_settling([])


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_every_case_meets_its_expected_outputs(path):
    text, status = cases.report(path)
    assert status == 0, text
    assert "MISSED" not in text


def test_the_ccd_case_covers_every_component_count():
    case = cases.load(ROOT / "tests/cases/ccd_row8.toml")
    assert {components(pattern.initial) for pattern in case.patterns} == {0, 1, 2, 3, 4}
    assert all(pattern.initial.size == 8 for pattern in case.patterns)


def test_drive_limit_cases_sit_at_s_8():
    for name in ("drive_limit", "drive_limit_low"):
        assert cases.load(ROOT / f"tests/cases/{name}.toml").template.drive_sum == 8.0


GARBLED = {
    "missing.toml": None,
    "not_toml.toml": "name = [unclosed\n",
    "no_template.toml": 'name = "x"\n[[pattern]]\ninitial = [1]\n',
    "no_pattern.toml": 'name = "x"\n[template]\na = [0, 1, 0]\n',
    "bad_template.toml": 'name = "x"\n[template]\na = [0, 1]\n[[pattern]]\ninitial = [1]\n',
    "unknown_key.toml": 'name = "x"\ncolour = 1\n[template]\na = [0, 1, 0]\n[[pattern]]\ninitial = [1]\n',
    "text_state.toml": 'name = "x"\n[template]\na = [0, 1, 0]\n[[pattern]]\ninitial = ["high"]\n',
    "text_step.toml": 'name = "x"\nstep = "fast"\n[template]\na = [0, 1, 0]\n[[pattern]]\ninitial = [1]\n',
}


@pytest.mark.parametrize("name", GARBLED)
def test_missing_or_garbled_case_fails(tmp_path, name):
    if GARBLED[name] is not None:
        (tmp_path / name).write_text(GARBLED[name])
    with pytest.raises(ModelError):
        cases.report(tmp_path / name)


def test_a_wrong_expectation_is_reported_as_missed(tmp_path):
    text = (ROOT / "tests/cases/drive_limit.toml").read_text().replace("expect = [1]", "expect = [-1]", 1)
    (tmp_path / "case.toml").write_text(text)
    report, status = cases.report(tmp_path / "case.toml")
    assert status == 1 and "MISSED" in report


def test_basin_grid_of_the_two_cell_example():
    case = cases.load(ROOT / "tests/cases/two_cell.toml")
    grid = basin_grid(case.template, points=case.basin["points"], boundary=case.boundary, step=0.02, steps=1500)
    # On the diagonal x' = 1.5 x + 1, so the unstable equilibrium is at x1 = x2 = -2/3, a grid point.
    assert grid.equilibria == [(-1.0, -1.0), (-0.667, -0.667), (1.0, 1.0)]
    low, unstable, high = range(3)
    assert grid.labels[0, 0] == low and grid.labels[1, 1] == unstable and grid.labels[2, 2] == high
    assert grid.labels[-1, -1] == high and grid.labels[0, -1] == high
    assert grid.near_boundary[1, 1] and grid.near_boundary[0, 1] and grid.near_boundary[2, 1]
    assert not grid.near_boundary[0, 0] and not grid.near_boundary[-1, -1]


def test_basin_grid_needs_two_points():
    with pytest.raises(ModelError):
        basin_grid(CCD, points=1)


def test_model_command_exit_status(tmp_path, capsys):
    from hasmir.cli import main
    assert main(["model", str(ROOT / "tests/cases/ccd_row8.toml")]) == 0
    assert "00000000, 0 components: settles in 0.00 tau" in capsys.readouterr().out
    text = (ROOT / "tests/cases/drive_limit.toml").read_text().replace("expect = [1]", "expect = [-1]", 1)
    (tmp_path / "case.toml").write_text(text)
    assert main(["model", str(tmp_path / "case.toml")]) == 1
    assert main(["model", str(tmp_path / "missing.toml")]) == 2
    assert main(["model", str(ROOT / "tests/cases/ccd_row8.toml"), "--basin", "7"]) == 2
    assert "2-cell case" in capsys.readouterr().err


def test_model_command_prints_the_basin_grid(capsys):
    from hasmir.cli import main
    assert main(["model", str(ROOT / "tests/cases/two_cell.toml"), "--basin", "7"]) == 0
    out = capsys.readouterr().out
    assert "    -1.000  AaacCCC" in out and "9 of 49 points next to the boundary" in out


def test_basin_boundary_is_the_saddle_line_found_by_hand():
    # In the linear region the two cells obey x' = M x + 1 with M = [[0.5, 1], [1, 0.5]]. The saddle at
    # (-2/3, -2/3) has its stable direction (1, -1), so the boundary is x1 + x2 = -4/3.
    case = cases.load(ROOT / "tests/cases/two_cell.toml")
    grid = basin_grid(case.template, points=9, boundary=case.boundary, step=0.02, steps=1500)
    for i, first in enumerate(grid.axis):
        for j, second in enumerate(grid.axis):
            side = first + second + 4 / 3
            if abs(side) > 1e-9:
                assert grid.equilibrium[i, j, 0] == (1.0 if side > 0 else -1.0), (first, second)
