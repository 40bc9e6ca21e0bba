import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "bound"))

import ramp  # noqa: E402

RELEASE = ramp.RELEASE
DECK = """* bound
VX x_one_up 0 1.5
.control
tran 2e-11 3.5e-07 0 1e-09 uic
foreach case one_up two_down
echo "peak_abs_x_$case = 1"
end
.endc
.end
"""


def line(rate_per_ns, start=0.0, stop=60e-9, step=0.1e-9):
    """Time from the release and x ramping at rate_per_ns from start."""
    count = round(stop / step)
    time = [RELEASE + index * step for index in range(count + 1)]
    return time, [start + rate_per_ns * (when - RELEASE) * 1e9 for when in time]


def write_waves(folder, rows, stems=("one_up", "two_down")):
    (folder / "instances.txt").write_text("\n".join(stems) + "\n")
    (folder / ramp.WAVES).write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


# copy of the deck

def test_copy_writes_every_instance_on_one_thread(tmp_path):
    run, out = tmp_path / "run", tmp_path / "out"
    run.mkdir()
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text("* cells\n")
    ramp.write(run, out)
    deck = (out / "run.sp").read_text()
    assert f"wrdata {ramp.WAVES} v(x_one_up) v(x_two_down)\n.endc" in deck
    assert deck.index("set num_threads=1") < deck.index("tran ")
    assert (out / ".spiceinit").read_text().endswith("set num_threads=1\n")
    assert (out / "instances.txt").read_text().split() == ["one_up", "two_down"]


def test_deck_without_peak_loop_fails(tmp_path):
    with pytest.raises(SystemExit, match="peak loop"):
        ramp.instances("* bound\n.control\ntran 1n 1u\n.endc\n")


def test_direction_follows_the_stem():
    assert ramp.direction("drive_limit_up") == 1 and ramp.direction("two_cell_down") == -1


# rates

def test_crossing_is_interpolated_from_the_release_on():
    time, x = line(0.2)
    assert ramp.crossing(time, x, 0.85, 1) == pytest.approx(RELEASE + 4.25e-9)
    assert ramp.crossing(time, [-value for value in x], -0.85, -1) == pytest.approx(RELEASE + 4.25e-9)
    assert ramp.crossing([0.0] + time, [0.9] + x, 0.85, 1) == pytest.approx(RELEASE + 4.25e-9)


def test_ramp_rate_keeps_the_sign_of_the_drive():
    time, x = line(0.2)
    assert ramp.ramp_rate(time, x, 1) == pytest.approx(0.2)
    time, x = line(-0.05)
    assert ramp.ramp_rate(time, x, -1) == pytest.approx(-0.05)


def test_ramp_that_stops_short_of_the_bound_gives_no_rate():
    time, x = line(0.2)
    held = [min(value, 0.9) for value in x]
    assert ramp.ramp_rate(time, held, 1) is None
    assert ramp.ramp_rate(time, x, -1) is None


def test_early_rate_is_read_where_x_crosses_a_tenth():
    time, x = line(0.3, start=-0.2)
    assert ramp.early_rate(time, x, 1) == pytest.approx(0.3)
    time, x = line(-0.1, start=-0.05)
    assert ramp.early_rate(time, x, -1) == pytest.approx(-0.1)


def test_settling_is_the_range_over_the_last_span_in_either_order():
    time, rising = line(0.001)
    falling = [-value for value in rising]
    assert ramp.settling(time, rising) == pytest.approx(0.01)
    assert ramp.settling(time, falling) == pytest.approx(0.01)


def test_peak_is_the_larger_magnitude_after_the_release():
    time = [0.0, RELEASE, RELEASE + 1e-9, RELEASE + 2e-9]
    assert ramp.peak(time, [1.5, 0.2, -1.02, 1.01]) == pytest.approx(1.02)
    assert ramp.peak(time, [1.5, 0.2, 1.02, -1.01]) == pytest.approx(1.02)


# waveforms

def test_waveforms_are_read_as_x(tmp_path):
    write_waves(tmp_path, [[RELEASE, 1.85, 1.15], [RELEASE + 1e-9, 1.5, 1.5]])
    time, waves = ramp.read_waves(tmp_path)
    assert time == [RELEASE, RELEASE + 1e-9]
    assert waves["one_up"] == pytest.approx([1.0, 0.0]) and waves["two_down"] == pytest.approx([-1.0, 0.0])


def test_missing_waveforms_fail(tmp_path):
    (tmp_path / "instances.txt").write_text("one_up\n")
    with pytest.raises(SystemExit, match="no waveforms"):
        ramp.read_waves(tmp_path)


def test_short_row_fails(tmp_path):
    write_waves(tmp_path, [[RELEASE, 1.85, 1.15], [RELEASE + 1e-9, 1.5]])
    with pytest.raises(SystemExit, match="columns"):
        ramp.read_waves(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_waves(tmp_path, [[RELEASE, 1.85, 1.15]])
    path = tmp_path / ramp.WAVES
    path.write_text(path.read_text().replace("1.15", "1.1x"))
    with pytest.raises(SystemExit, match="not a number"):
        ramp.read_waves(tmp_path)
