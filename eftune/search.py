import math

from eftune.errors import InputError, ToolError


def _ps(seconds):
    return f"{seconds * 1e12:.1f} ps"


def _word(passed):
    return "passes" if passed else "fails"


def _edge(name, start, step, limit, resolution, where):
    """Yields the offsets of one edge, is sent their results and returns the threshold."""
    start = min(max(start, -limit), limit)
    near = max(start - step, -limit)
    far = min(start + step, limit)
    near_passed = yield near
    far_passed = yield far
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
            near, far, far_passed = max(near - step, -limit), near, True
            near_passed = yield near
        else:
            near, far, near_passed = far, min(far + step, limit), False
            far_passed = yield far

    # bisect
    while far - near > resolution:
        middle = (near + far) / 2
        if not near < middle < far:
            break
        if (yield middle):
            far = middle
        else:
            near = middle
    return far


def search(probe, start, step, limit, resolution=0.1e-12, point=""):
    """Finds the least passing offset of every edge of `start` in lockstep.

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

    where = f"{point} " if point else ""
    edges = {name: _edge(name, offset, step, limit, resolution, where)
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
        for name, passed in results.items():
            if not isinstance(passed, bool):
                raise ToolError(f"{where}{name}: probe gave {passed!r}, not a bool")

        # A finished edge is probed again at its answer to keep the transient valid. If it
        # fails now, the edges disturb each other and neither answer can be trusted.
        for name, answer in answers.items():
            if not results[name]:
                raise ToolError(f"{where}{name}: answer {_ps(answer)} passed before and "
                                f"fails at call {calls}")

        for name in list(pending):
            try:
                pending[name] = edges[name].send(results[name])
            except StopIteration as stop:
                answers[name] = stop.value
                del pending[name]

    return {name: answers[name] for name in start}, calls
