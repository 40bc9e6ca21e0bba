import cmath
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "bias"))
import loops  # noqa: E402

# Two VCCS stages in a loop broken between A and B: B drives n1 (1 kOhm, 1 nF), n1 pulls A down into
# 1 kOhm at A and 1 kOhm on B's side. The double injection must see the loading: T = 10 x 10m x 500 Ohm.
KNOWN_LOOP = [
    ".subckt broken VDD VSS IUNIT VBI0 BW A B",
    "G1 VSS n1 B VSS 10m", "R1 n1 VSS 1k", "C1 n1 VSS 1n",
    "G2 A VSS n1 VSS 10m", "RO A VSS 1k", "CO A VSS 10p", "RL B VSS 1k",
    "VF vfs VSS 0.35",
    ".ends broken",
]


def known_gain(frequency):
    s = 2j * math.pi * frequency
    return 10 / (1 + s * 1e-6) * 5 / (1 + s * 5e-9)


def two_pole(dc, first, second):
    frequencies = [10 ** (2 + k / 40) for k in range(7 * 40 + 1)]
    return frequencies, [dc / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_double_injection_finds_a_known_loop(tmp_path):
    text, _ = loops.run(loops.loop_deck("known", "tt", 27, {}, KNOWN_LOOP), "loop.txt")
    rows = loops.columns(text, 3)
    frequencies = [row[0] for row in rows]
    read = [complex(row[1], row[2]) for row in rows]
    for frequency, gain in zip(frequencies[::40], read[::40]):
        assert gain == pytest.approx(known_gain(frequency), rel=1e-3)
    unity, phase = loops.margin(frequencies, read)
    expected_unity, expected_phase = loops.margin(frequencies, [known_gain(f) for f in frequencies])
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert phase == pytest.approx(expected_phase, abs=0.5)


def test_margin_of_a_two_pole_loop():
    frequencies, gains = two_pole(1000, 1e3, 1e6)
    unity, phase = loops.margin(frequencies, gains)
    # |T| = 1 where f^2 (1 + f^2 / 1e12) = 1e12, near 786 kHz
    assert unity == pytest.approx(786e3, rel=0.01)
    assert phase == pytest.approx(180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6)), abs=0.3)


@pytest.mark.parametrize("first_is_worse", [True, False])
def test_least_margin_over_every_crossing(first_is_worse):
    # |T| crosses 1 twice: a dip below 1 and back, then the final fall
    frequencies = [1e3 * 2 ** k for k in range(8)]
    low, high = (20, 70) if first_is_worse else (70, 20)
    magnitudes = [4, 2, 0.5, 3, 2, 0.5, 0.25, 0.1]
    phases = [0, -180 + low, -180 + low, -100, -180 + high, -180 + high, -170, -175]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    unity, phase = loops.margin(frequencies, gains)
    assert unity == pytest.approx(2e3 * 2 ** 0.5, rel=0.01)
    assert phase == pytest.approx(20, abs=0.01)


def test_positive_feedback_fails():
    frequencies, gains = two_pole(-1000, 1e3, 1e6)
    with pytest.raises(SystemExit, match="negative-feedback"):
        loops.margin(frequencies, gains)


def test_loop_without_a_crossing_fails():
    frequencies, gains = two_pole(1000, 1e9, 1e10)
    with pytest.raises(SystemExit, match="never falls"):
        loops.margin(frequencies, gains)


@pytest.mark.parametrize("margins, worst, meets", [
    ([45.0, 60.0], 45.0, True),
    ([60.0, 44.9], 44.9, False),
    ([44.9, 60.0], 44.9, False),
])
def test_verdict_takes_the_least_margin_against_45_degrees(margins, worst, meets):
    assert loops.verdict(margins) == (worst, meets)


def test_verdict_without_runs_fails():
    with pytest.raises(SystemExit):
        loops.verdict([])


@pytest.mark.parametrize("text, message", [
    ("1 2 3\n" * 9, "10 rows"),
    ("1 2 3\n" * 20 + "1 nan?x 3\n", "not numeric"),
    ("1 2 3\n" * 20 + "1 2\n", "columns"),
    ("", "rows"),
])
def test_short_or_garbled_tables_fail(text, message):
    with pytest.raises(SystemExit, match=message.split()[-1]):
        loops.columns(text, 3)


def ringing(change, damping, start=1e-6):
    times = [k * 1e-9 for k in range(5000)]
    frequency = 2 * math.pi * 5e6
    values = []
    for t in times:
        age = t - start
        values.append(0.0 if age < 0 else change * (1 - math.exp(-damping * frequency * age)
                                                    * math.cos(frequency * age)))
    return times, values


@pytest.mark.parametrize("change", [1.0, -1.0])
def test_settling_of_a_ringing_step(change):
    _, overshoot, settle = loops.settling(*ringing(change, 0.2), 1e-6)
    # 1 - exp(-a t) cos(w t) peaks where tan(w t) = -a / w
    angle = math.pi - math.atan(0.2)
    assert overshoot == pytest.approx(100 * math.exp(-0.2 * angle) * math.cos(math.atan(0.2)), rel=0.01)
    # the last excursion past the band comes within half a period before the envelope falls into it
    envelope = math.log(1 / loops.BAND) / (0.2 * 2 * math.pi * 5e6)
    assert envelope - 100e-9 < settle <= envelope


def test_settling_without_a_change_fails():
    times, _ = ringing(1.0, 0.2)
    with pytest.raises(SystemExit, match="moved nothing"):
        loops.settling(times, [0.5] * len(times), 1e-6)


def test_settling_without_samples_fails():
    times, values = ringing(1.0, 0.2)
    with pytest.raises(SystemExit, match="no samples"):
        loops.settling(times, values, 10e-6)
