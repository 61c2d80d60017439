import math

from eftune.errors import InputError, ToolError


def _ps(seconds):
    return f"{seconds * 1e12:.1f} ps"


def _word(passed):
    return "passes" if passed else "fails"


def _interpolated(near, far, near_margin, far_margin):
    """The offset where the straight line through both ends' margins crosses zero, or None."""
    if near_margin is None or far_margin is None or not near_margin < 0 < far_margin:
        return None
    return far - far_margin * (far - near) / (far_margin - near_margin)


def _edge(name, start, step, limit, stop, where):
    """Yields the offsets of one edge, is sent their results and returns the threshold.

    A result is (passed, margin): the margin is a signed distance from failing, or None where the
    probe has none, and it only steers the next offset."""
    start = min(max(start, -limit), limit)
    near = max(start - step, -limit)
    far = min(start + step, limit)
    near_passed, near_margin = yield near
    far_passed, far_margin = yield far
    if near_passed and not far_passed:
        raise ToolError(f"{where}{name}: near {_ps(near)} passes but far {_ps(far)} fails, "
                        f"so the cell is not monotonic in the offset")

    # widen the bracket
    while near_passed or not far_passed:
        at_limit = near <= -limit if near_passed else far >= limit
        if at_limit:
            raise ToolError(f"{where}{name}: near {_ps(near)} {_word(near_passed)}, "
                            f"far {_ps(far)} {_word(far_passed)}; "
                            f"the threshold lies past the limit of {_ps(limit)}")
        step *= 2
        if near_passed:
            near, far, far_passed, far_margin = max(near - step, -limit), near, True, near_margin
            near_passed, near_margin = yield near
        else:
            near, far, near_passed, near_margin = far, min(far + step, limit), False, far_margin
            far_passed, far_margin = yield far

    # Secant steps on the margins, with the end kept twice in a row weighted down by half
    # (Illinois). Each guess moves a little past the zero towards the end that did not move
    # last, so that a good guess closes the bracket with the next run. A bracket that has not
    # halved in three steps, or margins that do not straddle zero, fall back to halving.
    widths = [far - near]
    kept = None
    while far - near > stop(far):
        tolerance = stop(far)
        middle = (near + far) / 2
        guess = _interpolated(near, far, near_margin, far_margin)
        slow = len(widths) >= 4 and widths[-1] > widths[-4] / 2
        if guess is not None and not slow:
            inset = min(0.45 * tolerance, (far - near) / 2)
            if kept == "near":
                guess -= inset
            elif kept == "far":
                guess += inset
            middle = min(max(guess, near + inset), far - inset)
        if not near < middle < far:
            break
        passed, margin = yield middle
        if passed:
            far, far_margin = middle, margin
            if kept == "near" and near_margin is not None:
                near_margin /= 2
            kept = "near"
        else:
            near, near_margin = middle, margin
            if kept == "far" and far_margin is not None:
                far_margin /= 2
            kept = "far"
        widths.append(far - near)
    return far


def _stop_rule(resolution, absolute, relative):
    """The bracket width at which a search stops, as a function of the passing end."""
    if absolute is None:
        return lambda answer: resolution
    return lambda answer: max(resolution, min(absolute, relative * abs(answer)))


def _result(value):
    """(passed, margin) from a probe's answer for one edge, or None if it is garbled."""
    if isinstance(value, bool):
        return value, None
    if (isinstance(value, tuple) and len(value) == 2 and isinstance(value[0], bool)
            and (value[1] is None or (isinstance(value[1], float) and math.isfinite(value[1])))):
        return value
    return None


def search(probe, start, step, limit, resolution=0.1e-12, point="", absolute=None, relative=None):
    """Finds the least passing offset of every edge of `start` in lockstep.

    The probe answers each edge with passed, or with (passed, margin). The search stops when the
    bracket is narrower than the lesser of absolute and relative times the answer, never under
    resolution; with no absolute it stops at resolution.

    Returns (thresholds, calls): {edge: threshold in s} and the number of probe calls.
    """
    if not start:
        raise InputError(f"{point or 'search'}: no edges to search")
    for name, offset in start.items():
        if not math.isfinite(offset):
            raise InputError(f"{point or 'search'}: start of {name} is {offset}")
    for label, value in (("step", step), ("limit", limit), ("resolution", resolution)):
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"{point or 'search'}: {label} = {value}, must be above 0")
    if absolute is not None and not (math.isfinite(absolute) and absolute > 0
                                     and relative is not None and math.isfinite(relative) and relative > 0):
        raise InputError(f"{point or 'search'}: stop of {absolute} and {relative}, both must be above 0")

    where = f"{point} " if point else ""
    stop = _stop_rule(resolution, absolute, relative)
    edges = {name: _edge(name, offset, step, limit, stop, where)
             for name, offset in start.items()}
    pending = {name: next(edge) for name, edge in edges.items()}
    answers = {}
    calls = 0
    while pending:
        offsets = {name: pending[name] if name in pending else answers[name] for name in start}
        results = probe(offsets)
        calls += 1

        if not isinstance(results, dict) or set(results) != set(start):
            raise ToolError(f"{where}call {calls}: probe gave {results!r}, "
                            f"expected a result for each of {', '.join(start)}")
        read = {}
        for name, value in results.items():
            read[name] = _result(value)
            if read[name] is None:
                raise ToolError(f"{where}{name}: probe gave {value!r}, not a bool or (bool, margin)")

        # A finished edge is probed again at its answer to keep the transient valid. If it
        # fails now, the edges disturb each other and neither answer can be trusted.
        for name, answer in answers.items():
            if not read[name][0]:
                raise ToolError(f"{where}{name}: answer {_ps(answer)} passed before and "
                                f"fails at call {calls}")

        for name in list(pending):
            try:
                pending[name] = edges[name].send(read[name])
            except StopIteration as stop_iteration:
                answers[name] = stop_iteration.value
                del pending[name]

    return {name: answers[name] for name in start}, calls
