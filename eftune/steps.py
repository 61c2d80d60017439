import sys
from pathlib import Path

from eftune import measure
from eftune.errors import InputError, ToolError
from eftune.sim import deck as deck_module
from eftune.template import ROOT

OUT = ROOT / "build" / "steps"


def step_list(text):
    """Steps in ps from a comma list, finest first."""
    try:
        steps = [float(part) for part in text.split(",")]
    except ValueError:
        raise InputError(f"--steps {text!r}: give steps in ps joined by commas, "
                         "for example 1,2,5") from None
    if len(steps) < 2 or any(step <= 0 for step in steps) or len(set(steps)) != len(steps):
        raise InputError(f"--steps {text!r}: give at least two different steps above 0 ps")
    return sorted(steps)


def difference_pct(value, reference):
    if reference == 0:
        raise ToolError("the finest step gave 0, so no relative difference can be taken")
    return 100 * abs(value - reference) / abs(reference)


def table(cell_name, corner, steps, results):
    """One row per figure: its value at each step and its distance from the finest step."""
    definition = measure.cell(cell_name)
    finest = steps[0]
    header = (f"{cell_name} at {corner}, each figure at every step and its difference "
              f"from {finest:g} ps")
    columns = "".join(f"{f'{step:g} ps':>12}" for step in steps)
    columns += "".join(f"{f'diff {step:g} ps':>14}" for step in steps[1:])
    lines = [header, f"    {'figure':<20}{'bench step':>12}{columns}"]
    for figure in definition.figures:
        values = [results[step]["figures"][figure.name] for step in steps]
        own = deck_module.tran_step(deck_module.bench_text(figure.bench)) * 1e12
        row = f"    {figure.name:<20}{f'{own:g} ps':>12}"
        row += "".join(f"{value:>12.3f}" for value in values)
        row += "".join(f"{difference_pct(value, values[0]):>12.3f} %" for value in values[1:])
        lines.append(row)
    return "\n".join(lines)


def command(cell_names, corner_name, steps_text, out=None):
    """eftune steps: every bench of each cell at each step, one session per cell and step."""
    cell_names = list(dict.fromkeys(cell_names)) or list(measure.CELLS)
    steps = step_list(steps_text)
    corner = measure.corner_names(corner_name)
    if len(corner) != 1:
        raise InputError("eftune steps takes one corner")
    out = Path(out or OUT)
    jobs = {(name, step): measure.plan(name, corner[0], out=out / f"{step:g}ps", step_ps=step)
            for name in cell_names for step in steps}
    futures = measure.run_all(list(jobs.values()))

    status = 0
    for name in cell_names:
        try:
            results = {step: futures[id(jobs[name, step])].result() for step in steps}
        except ToolError as error:
            print(f"eftune: {name} failed: {error}", file=sys.stderr)
            status = 1
            continue
        print(table(name, corner[0], steps, results))
    return status
