import math

import pytest

from eftune.errors import InputError, ToolError
from eftune.search import search

PS = 1e-12
STEP = 50 * PS
LIMIT = 200 * PS
RESOLUTION = 0.1 * PS
POINT = "DFFRX1 setup_rising D CLK 0.01 ns, D 0.5 ns"


class StandIn:
    """Passes an edge when its offset is at or above that edge's threshold."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.calls = []

    def __call__(self, offsets):
        assert set(offsets) == set(self.thresholds)
        self.calls.append(dict(offsets))
        return {edge: offset >= self.thresholds[edge] for edge, offset in offsets.items()}


def run(thresholds, start, limit=LIMIT, step=STEP):
    probe = StandIn(thresholds)
    found, calls = search(probe, start, step, limit, RESOLUTION, POINT)
    assert calls == len(probe.calls)
    return found, calls


def assert_close(found, thresholds):
    assert set(found) == set(thresholds)
    for edge, threshold in thresholds.items():
        assert threshold <= found[edge] <= threshold + RESOLUTION, edge


@pytest.mark.parametrize("threshold_ps", [-60, 0, 2])
@pytest.mark.parametrize("start_ps", [0, 10, -35])
def test_threshold_found(threshold_ps, start_ps):
    thresholds = {"rise": threshold_ps * PS}
    found, _ = run(thresholds, {"rise": start_ps * PS})
    assert_close(found, thresholds)


@pytest.mark.parametrize("distance_ps", [200, -200])
def test_threshold_far_from_start(distance_ps):
    thresholds = {"rise": 30 * PS}
    found, _ = run(thresholds, {"rise": (30 + distance_ps) * PS}, limit=500 * PS)
    assert_close(found, thresholds)


# threshold just inside each limit, then just past it, and the end the message must name
@pytest.mark.parametrize("inside_ps, past_ps, words", [
    (-199.95, -200.05, ["near -200.0 ps passes", "far -150.0 ps passes"]),
    (199.95, 200.05, ["near 150.0 ps fails", "far 200.0 ps fails"]),
])
def test_limit(inside_ps, past_ps, words):
    thresholds = {"rise": inside_ps * PS}
    found, _ = run(thresholds, {"rise": 0.0})
    assert_close(found, thresholds)

    with pytest.raises(ToolError) as error:
        run({"rise": past_ps * PS}, {"rise": 0.0})
    message = str(error.value)
    assert POINT in message and "rise" in message and "limit of 200.0 ps" in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("rise_ps, fall_ps", [(30, -40), (-40, 30)])
def test_rise_and_fall_apart(rise_ps, fall_ps):
    thresholds = {"rise": rise_ps * PS, "fall": fall_ps * PS}
    found, _ = run(thresholds, {"rise": 0.0, "fall": 0.0})
    assert_close(found, thresholds)


def test_finished_edge_probed_at_answer():
    # rise is done after 12 calls, fall has to widen its bracket and needs more
    thresholds = {"rise": 1 * PS, "fall": -150 * PS}
    probe = StandIn(thresholds)
    found, calls = search(probe, {"rise": 0.0, "fall": 0.0}, STEP, LIMIT, RESOLUTION, POINT)
    assert_close(found, thresholds)
    assert calls > 12
    assert all(offsets["rise"] == found["rise"] for offsets in probe.calls[12:])


@pytest.mark.parametrize("offset_ps", [-1, -0.3, 0, 0.7, 1])
def test_calls_near_start(offset_ps):
    _, calls = run({"rise": offset_ps * PS}, {"rise": 0.0})
    assert calls <= 2 + 10


def replies(*answers):
    answers = iter(answers)
    return lambda offsets: next(answers)


@pytest.mark.parametrize("reply, word", [
    ({"rise": False}, "fall"),
    ({"rise": False, "fall": False, "clock": True}, "fall"),
    ({"rise": False, "fall": 1}, "not a bool"),
    ({"rise": False, "fall": (True, "0.1")}, "not a bool"),
    ({"rise": False, "fall": (True, math.nan)}, "not a bool"),
    ({"rise": False, "fall": None}, "not a bool"),
    (None, "None"),
])
def test_garbled_probe(reply, word):
    with pytest.raises(ToolError) as error:
        search(replies(reply), {"rise": 0.0, "fall": 0.0}, STEP, LIMIT, point=POINT)
    assert POINT in str(error.value) and word in str(error.value)


def test_not_monotonic():
    probe = replies({"rise": True}, {"rise": False})
    with pytest.raises(ToolError, match="not monotonic"):
        search(probe, {"rise": 0.0}, STEP, LIMIT, point=POINT)


def test_answer_fails_later():
    # rise is done at 50 ps after two calls, then fails there while fall widens
    probe = replies({"rise": False, "fall": True}, {"rise": True, "fall": True},
                    {"rise": False, "fall": False})
    with pytest.raises(ToolError, match="rise: answer 50.0 ps"):
        search(probe, {"rise": 0.0, "fall": 0.0}, STEP, LIMIT, resolution=2 * STEP,
               point=POINT)


@pytest.mark.parametrize("start, step, limit, resolution", [
    ({}, STEP, LIMIT, RESOLUTION),
    ({"rise": math.nan}, STEP, LIMIT, RESOLUTION),
    ({"rise": math.inf}, STEP, LIMIT, RESOLUTION),
    ({"rise": 0.0}, 0.0, LIMIT, RESOLUTION),
    ({"rise": 0.0}, -STEP, LIMIT, RESOLUTION),
    ({"rise": 0.0}, STEP, 0.0, RESOLUTION),
    ({"rise": 0.0}, STEP, LIMIT, 0.0),
    ({"rise": 0.0}, STEP, LIMIT, math.nan),
])
def test_bad_arguments(start, step, limit, resolution):
    with pytest.raises(InputError):
        search(StandIn({"rise": 0.0}), start, step, limit, resolution, POINT)


# the stop rule of the characteriser: the lesser of 0.5 ps and 1 % of the answer, never under 0.1 ps
ABSOLUTE = 0.5 * PS
RELATIVE = 0.01


def tolerance(answer):
    return max(RESOLUTION, min(ABSOLUTE, RELATIVE * abs(answer)))


class Margin(StandIn):
    """Passes at or above the threshold, with Q's distance from half VDD as a smooth margin, or
    with a margin that is flat on the passing side, as removal's is."""

    def __init__(self, thresholds, flat=False):
        super().__init__(thresholds)
        self.flat = flat

    def __call__(self, offsets):
        passed = super().__call__(offsets)
        answers = {}
        for edge, offset in offsets.items():
            distance = (offset - self.thresholds[edge]) / (20 * PS)
            margin = 0.9 if self.flat and distance >= 0 else 0.9 * math.tanh(distance)
            answers[edge] = (passed[edge], margin)
        return answers


def margin_search(thresholds, start, flat=False):
    probe = Margin(thresholds, flat)
    found, calls = search(probe, start, STEP, LIMIT, RESOLUTION, POINT, ABSOLUTE, RELATIVE)
    assert calls == len(probe.calls)
    return found, calls


# zeros where 1 % of the answer lies just under and just over 0.5 ps, and under 0.1 ps
@pytest.mark.parametrize("threshold_ps", [49.9, 50.1, -49.9, -50.1, 5.0, -120.0, 0.03])
@pytest.mark.parametrize("flat", [False, True])
def test_margin_search_stops_inside_the_tolerance(threshold_ps, flat):
    threshold = threshold_ps * PS
    found, _ = margin_search({"rise": threshold}, {"rise": 0.0}, flat)
    assert threshold <= found["rise"] <= threshold + tolerance(threshold)


def test_secant_steps_take_fewer_runs_than_halving():
    thresholds = {"rise": 37.3 * PS, "fall": -21.7 * PS}
    _, secant = margin_search(thresholds, {"rise": 0.0, "fall": 0.0})
    _, halving = search(StandIn(thresholds), {"rise": 0.0, "fall": 0.0}, STEP, LIMIT, RESOLUTION, POINT,
                        ABSOLUTE, RELATIVE)
    assert secant <= 8 and secant < halving


def test_a_flat_margin_still_ends():
    _, calls = margin_search({"rise": 37.3 * PS}, {"rise": 0.0}, flat=True)
    assert calls <= 12


def test_a_margin_whose_bracket_misses_the_zero_fails():
    with pytest.raises(ToolError, match="past the limit of 200.0 ps"):
        margin_search({"rise": 200.05 * PS}, {"rise": 0.0})


@pytest.mark.parametrize("absolute, relative", [(0.0, RELATIVE), (ABSOLUTE, None), (ABSOLUTE, -0.01),
                                                (math.nan, RELATIVE)])
def test_a_bad_stop_rule(absolute, relative):
    with pytest.raises(InputError, match="stop"):
        search(StandIn({"rise": 0.0}), {"rise": 0.0}, STEP, LIMIT, RESOLUTION, POINT, absolute, relative)
