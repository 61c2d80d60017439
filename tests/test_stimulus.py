import pytest

from eftune.errors import ToolError
from eftune.stimulus import FULL_RAMP, Wave

NS = 1e-9
PS = 1e-12
TRANSITION = 60 * PS
FULL = TRANSITION * FULL_RAMP
MIDDLE = 2 * NS
# a point at the last point's time is moved 1 fs later, which shifts that ramp by half of it
SLACK = 0.5e-15


def crossings(wave, level):
    """Times where the PWL passes level, from straight lines between its points."""
    values = wave.pwl(1.0)
    points = list(zip(values[0::2], values[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and min(v0, v1) <= level <= max(v0, v1) and level != v1:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_edge_lands_where_asked():
    wave = Wave("A", 0)
    wave.edge(MIDDLE, 1, TRANSITION)
    assert crossings(wave, 0.5) == [pytest.approx(MIDDLE, abs=1e-18)]
    low, high = crossings(wave, 0.2)[0], crossings(wave, 0.8)[0]
    assert high - low == pytest.approx(TRANSITION, rel=1e-9)
    assert wave.level == 1

    wave.edge(MIDDLE + NS, 0, TRANSITION)
    assert crossings(wave, 0.5)[1] == pytest.approx(MIDDLE + NS, abs=1e-18)
    high, low = crossings(wave, 0.8)[1], crossings(wave, 0.2)[1]
    assert low - high == pytest.approx(TRANSITION, rel=1e-9)
    assert wave.level == 0


@pytest.mark.parametrize("level", [0, 1])
def test_edge_to_present_level_adds_nothing(level):
    wave = Wave("A", level)
    wave.edge(MIDDLE, level, TRANSITION)
    assert wave.points == [(0.0, level)]


def test_edge_before_last_point_raises():
    wave = Wave("A", 0)
    wave.edge(MIDDLE, 1, TRANSITION)
    with pytest.raises(ToolError, match="^A: an edge at"):
        wave.edge(wave.end + FULL / 2 - 2e-15, 0, TRANSITION)


@pytest.mark.parametrize("early", [0.0, 0.5e-15])
def test_edge_at_last_point_is_kept_after_it(early):
    wave = Wave("A", 0)
    wave.edge(MIDDLE, 1, TRANSITION)
    end = wave.end
    wave.edge(end + FULL / 2 - early, 0, TRANSITION)
    times = [time for time, _ in wave.points]
    assert times == sorted(set(times))
    assert times[-2] == pytest.approx(end, abs=2e-15)


@pytest.mark.parametrize("start", [0, 1])
@pytest.mark.parametrize("width", [FULL, 1.5 * FULL, 10 * FULL])
def test_wide_pulse_is_a_trapezoid(start, width):
    wave = Wave("CLK", start)
    wave.pulse(MIDDLE, width, TRANSITION)
    levels = [level for _, level in wave.points]
    assert levels == [start, start, 1 - start, 1 - start, start]
    first, second = crossings(wave, 0.5)
    assert first == pytest.approx(MIDDLE, abs=1e-18)
    assert second - first == pytest.approx(width, abs=SLACK)
    assert wave.level == start


@pytest.mark.parametrize("start", [0, 1])
@pytest.mark.parametrize("width", [FULL - 1e-15, FULL / 2, 1e-15])
def test_narrow_pulse_is_a_triangle(start, width):
    wave = Wave("CLK", start)
    wave.pulse(MIDDLE, width, TRANSITION)
    assert len(wave.points) == 4
    peak = 0.5 + width / (2 * FULL)
    turn = wave.points[2][1]
    assert turn == pytest.approx(peak if start == 0 else 1 - peak, abs=1e-12)
    assert 0 < turn < 1
    first, second = crossings(wave, 0.5)
    assert first == pytest.approx(MIDDLE, abs=1e-18)
    assert second - first == pytest.approx(width, abs=1e-18)
    assert wave.level == start


@pytest.mark.parametrize("width", [0.0, -1 * PS])
def test_pulse_without_width_adds_nothing(width):
    wave = Wave("CLK", 1)
    wave.pulse(MIDDLE, width, TRANSITION)
    assert wave.points == [(0.0, 1)]


def test_pwl_scales_levels():
    wave = Wave("A", 0)
    wave.edge(MIDDLE, 1, TRANSITION)
    times = [time for time, _ in wave.points]
    values = wave.pwl(1.8)
    assert values[0::2] == times
    assert values[1::2] == [0.0, 0.0, 1.8]
