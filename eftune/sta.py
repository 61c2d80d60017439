import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from eftune.errors import ToolError
from eftune.sim import corners
from eftune.template import ROOT

SCRIPT = "flow/johnson8_sta.tcl"
SDC = "flow/johnson8.sdc"
FOLDER = Path("build/johnson8")

SECTIONS = ("unconnected nets", "clock", "annotation", "setup", "hold", "setup between flip-flops",
            "shortest period", "pulse width", "worst pulse width", "end")
NUMBER = r"-?\d+(?:\.\d+)?"
CLOCK = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
MIN_PERIOD = re.compile(rf"^(\S+) period_min = ({NUMBER}) fmax = ({NUMBER})$")
POINT = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (\S+)")
ROW = re.compile(rf"^\s*({NUMBER}(?:\s+{NUMBER})*)(?:\s+([\^v]))?\s+([^\s\d.-].*)$")
PIN = re.compile(r"^(\S+) \((\S+)\)$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
PULSE_ROW = re.compile(rf"^(\S+) \((high|low)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
EDGE = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
REQUIRED_WIDTH = re.compile(r"^required pulse width \((high|low)\)$")
PULSE_CHECK = "sequential_clock_pulse_width"
CHECKS = {"library setup time": "setup", "library recovery time": "recovery",
          "library hold time": "hold", "library removal time": "removal",
          "output external delay": "output"}


@dataclass(frozen=True)
class Timing:
    corner: str
    setup_slack_ps: float
    hold_slack_ps: float
    min_period_ps: float
    fmax_mhz: float
    period_ps: float
    pulse_slack_ps: float
    pulse_pin: str
    pulse_sense: str
    pulse_period_ps: float = field(init=False)
    shortest_period_ps: float = field(init=False)
    limit: str = field(init=False)

    def __post_init__(self):
        # Each phase of a 50 % duty clock is half the period, and the actual width follows it one
        # for one, so the worst pulse-width slack reaches zero at the period less twice that slack.
        pulse_period = round(self.period_ps - 2 * self.pulse_slack_ps, 2)
        setup_limits = self.min_period_ps >= pulse_period
        object.__setattr__(self, "pulse_period_ps", pulse_period)
        object.__setattr__(self, "shortest_period_ps", max(self.min_period_ps, pulse_period))
        object.__setattr__(self, "limit", "setup" if setup_limits else "pulse width")


@dataclass(frozen=True)
class Row:
    description: str
    time_ps: float
    delay_ps: float = None
    slew_ps: float = None
    cap_ff: float = None
    edge: str = None


@dataclass(frozen=True)
class PulseWidth:
    pin: str
    sense: str
    required_ps: float
    actual_ps: float
    slack_ps: float


@dataclass(frozen=True)
class PulseCheck:
    width: PulseWidth
    open_edge_ps: float
    open_arrival_ps: float
    close_edge_ps: float
    close_arrival_ps: float

    @property
    def open_latency_ps(self):
        return self.open_arrival_ps - self.open_edge_ps

    @property
    def close_latency_ps(self):
        """Clock latency at the closing edge, with the reconvergence pessimism."""
        return self.close_arrival_ps - self.close_edge_ps


@dataclass(frozen=True)
class TimingPath:
    start: str
    end: str
    group: str
    launch: tuple
    capture: tuple
    check: str
    slack_ps: float

    def _pin(self, rows, instance):
        for row in rows:
            match = PIN.match(row.description)
            if match and match.group(1).startswith(instance + "/"):
                return row
        raise ToolError(f"the path from {self.start} to {self.end} passes no pin of {instance}")

    @property
    def launch_clock_ps(self):
        """Clock arrival at the launching flip-flop's clock pin, less the launch edge."""
        return self._pin(self.launch, self.start).time_ps - self.launch[0].time_ps

    @property
    def capture_clock_ps(self):
        """Clock arrival at the capturing flip-flop's clock pin, less the capture edge."""
        return self._pin(self.capture, self.end).time_ps - self.capture[0].time_ps

    @property
    def arrival_ps(self):
        """Data arrival at the capturing flip-flop, less the launch edge."""
        return self.launch[-1].time_ps - self.launch[0].time_ps

    @property
    def data_delay_ps(self):
        """Clock-to-Q, logic and wires, from the launching clock pin to the data pin."""
        return self.arrival_ps - self.launch_clock_ps

    @property
    def data(self):
        """The row of the capturing flip-flop's data pin."""
        return self.launch[-2]

    @property
    def clock_slew_ps(self):
        return self._pin(self.capture, self.end).slew_ps

    @property
    def check_ps(self):
        """The library's setup or hold time; setup is shown as a negative delay in the report."""
        row = next(row for row in self.capture if CHECKS.get(row.description) == self.check)
        return -row.delay_ps if self.check in ("setup", "recovery") else row.delay_ps


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ToolError(f"{where}: {text!r} is not a number")
    return value


def _sections(text):
    sections, name = {}, None
    lines = text.splitlines()
    for number, line in enumerate(lines[1:], 2):
        if line.startswith(("Warning", "Error")):
            raise ToolError(f"line {number}: OpenSTA says {line.strip()!r}")
        if line.startswith("== "):
            name = line[3:].strip()
            if name not in SECTIONS or name in sections:
                raise ToolError(f"line {number}: unknown or repeated section {name!r}")
            sections[name] = []
        elif name is None:
            if line.strip():
                raise ToolError(f"line {number}: {line.strip()!r} comes before any section")
        else:
            sections[name].append((number, line))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ToolError(f"the report has no {', '.join(missing)} section")
    return sections


def _unconnected(lines):
    names = set()
    for number, line in lines:
        if len(line.split()) > 1:
            raise ToolError(f"line {number}: {line.strip()!r} is not a net name")
        if line.strip():
            names.add(line.strip())
    return names


def _clock_period(lines):
    rows = [(number, line.strip()) for number, line in lines
            if line.strip() and not line.startswith(("Clock ", "---"))]
    if len(rows) != 1:
        raise ToolError(f"the clock section lists {len(rows)} clocks, not one")
    number, line = rows[0]
    match = CLOCK.match(line)
    if not match:
        raise ToolError(f"line {number}: cannot read the clock {line!r}")
    period, rise, fall = (_float(match.group(k), f"line {number}") for k in (2, 3, 4))
    if abs(fall - rise - period / 2) > 0.01:
        raise ToolError(f"line {number}: the clock rises at {rise} and falls at {fall} ps, not at half "
                        f"its period, which the pulse-width period needs")
    return period


def _check_annotation(lines, unconnected):
    counts, names, current = {}, {}, None
    for number, line in lines:
        match = UNANNOTATED.match(line.strip())
        if match:
            current = match.group(2) or ""
            counts[current] = int(match.group(1))
            names[current] = []
        elif line.startswith(" ") and line.strip() and current is not None:
            names[current].append(line.strip())
        elif line.strip():
            raise ToolError(f"line {number}: cannot read {line.strip()!r} in the annotation report")
    for kind in ("", "partially "):
        if kind not in counts or counts[kind] != len(names[kind]):
            raise ToolError(f"the annotation report gives no count of {kind}unannotated drivers, "
                            f"or a count unlike its list")

    # The supply ports are on no cell pin, and the extractor writes no net for them, so they
    # are the only drivers that may go without parasitics.
    loaded = names["partially "] + [name for name in names[""] if name not in unconnected]
    if loaded:
        raise ToolError(f"the SPEF leaves {', '.join(loaded)} unannotated")


def _row(number, line):
    match = ROW.match(line)
    if not match:
        raise ToolError(f"line {number}: cannot read {line.strip()!r}")
    values = [_float(value, f"line {number}") for value in match.group(1).split()]
    if len(values) > 4:
        raise ToolError(f"line {number}: {len(values)} numbers in one row")
    # columns are cap, slew, delay and time, right-aligned, so the last number is the time
    fields = dict(zip(("time_ps", "delay_ps", "slew_ps", "cap_ff"), reversed(values)))
    return Row(match.group(3).strip(), edge=match.group(2), **fields)


def _path(block):
    """One path of report_checks from its Startpoint line to its slack line."""
    points, launch, capture, tail = {}, [], [], []
    part = None
    for number, line in block:
        text = line.strip()
        match = POINT.match(text)
        if match:
            points[match.group(1)] = match.group(2)
            continue
        if not text or text.startswith("---") or text.split()[:2] == ["Cap", "Slew"]:
            continue
        row = _row(number, line)
        if part is None:
            part = launch
        part.append(row)
        if row.description == "data arrival time" and part is launch:
            part = capture
        elif row.description == "data required time" and part is capture:
            part = tail
    where = f"the path at line {block[0][0]}"
    if set(points) != {"Startpoint", "Endpoint", "Path Group", "Path Type"}:
        raise ToolError(f"{where} lacks a start, end, group or type")
    if not launch or not capture or len(tail) != 3 or not SLACK.match(tail[2].description):
        raise ToolError(f"{where} does not end in data required, data arrival and slack")
    checks = [CHECKS[row.description] for row in capture if row.description in CHECKS]
    if len(checks) != 1:
        raise ToolError(f"{where} holds {len(checks)} library checks or output delays, not one")
    required, arrival, slack = (row.time_ps for row in tail)
    # slack is required less arrival for setup and arrival less required for hold
    sign = 1 if points["Path Type"] == "max" else -1
    if abs(sign * (required + arrival) - slack) > 0.15 or arrival != -launch[-1].time_ps \
            or required != capture[-1].time_ps:
        raise ToolError(f"{where}: slack {slack} does not follow from its required and arrival times")
    return TimingPath(points["Startpoint"], points["Endpoint"], points["Path Group"], tuple(launch),
                      tuple(capture), checks[0], slack)


def _paths(lines, section):
    blocks = []
    for number, line in lines:
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append((number, line))
        elif line.strip():
            raise ToolError(f"line {number}: {line.strip()!r} in the {section} section is no path")
    if not blocks:
        raise ToolError(f"the {section} section holds no path")
    return [_path(block) for block in blocks]


def _min_period(lines):
    rows = [(number, line.strip()) for number, line in lines if line.strip()]
    if len(rows) != 1:
        raise ToolError(f"the shortest period section has {len(rows)} lines, not one")
    number, line = rows[0]
    match = MIN_PERIOD.match(line)
    if not match:
        raise ToolError(f"line {number}: cannot read the shortest period {line!r}")
    period, fmax = (_float(match.group(k), f"line {number}") for k in (2, 3))
    if period <= 0 or fmax <= 0:
        raise ToolError(f"line {number}: a shortest period of {period} ps means no path between flip-flops")
    # the period is printed to 0.01 ps and fmax to 0.01 MHz
    if abs(1e6 / fmax - period) > 0.01 + 0.005 * 1e6 / fmax ** 2:
        raise ToolError(f"line {number}: fmax {fmax} MHz is not one over {period} ps")
    return period, fmax


def _status_fits(slack, status, where):
    if slack < 0 and status == "MET" or slack > 0 and status == "VIOLATED":
        raise ToolError(f"{where}: a slack of {slack} ps is not {status}")


def _pulse_table(lines):
    rows = []
    for number, line in lines:
        text = line.strip()
        if not text or text.startswith("---") or text.split() in (["Required", "Actual"],
                                                                   ["Pin", "Width", "Width", "Slack"]):
            continue
        match = PULSE_ROW.match(text)
        if not match:
            raise ToolError(f"line {number}: cannot read the pulse width {text!r}")
        required, actual, slack = (_float(match.group(k), f"line {number}") for k in (3, 4, 5))
        # three figures printed to 0.01 ps
        if abs(actual - required - slack) > 0.015:
            raise ToolError(f"line {number}: slack {slack} is not the actual less the required width")
        _status_fits(slack, match.group(6), f"line {number}")
        rows.append(PulseWidth(match.group(1), match.group(2), required, actual, slack))
    if not rows:
        raise ToolError("the pulse width section lists no check")
    return rows


def _pulse_check(lines):
    """The one check that report_check_types -verbose details."""
    pins, checks, rows = [], [], []
    for number, line in lines:
        text = line.strip()
        if not text or text.startswith("---") or text.split() == ["Delay", "Time", "Description"]:
            continue
        if text.startswith("Pin: "):
            pins.append(text[5:])
        elif text.startswith("Check: "):
            checks.append(text[7:])
        else:
            rows.append(_row(number, line))
    if len(pins) != 1 or checks != [PULSE_CHECK]:
        raise ToolError(f"the worst pulse width section details {len(pins)} pins and the checks "
                        f"{', '.join(checks) or 'none'}, not one {PULSE_CHECK}")
    descriptions = [row.description for row in rows]
    if "open edge arrival time" not in descriptions or "close edge arrival time" not in descriptions:
        raise ToolError("the worst pulse width section has no open or close edge arrival time")
    opened = descriptions.index("open edge arrival time") + 1
    closed = descriptions.index("close edge arrival time") + 1
    opening, closing, tail = rows[:opened], rows[opened:closed], rows[closed:]
    edges = [EDGE.match(part[0].description) if part else None for part in (opening, closing)]
    if not all(edges) or len(tail) != 3 or tail[1].description != "actual pulse width" \
            or not SLACK.match(tail[2].description):
        raise ToolError("the worst pulse width section does not run from two clock edges to "
                        "required width, actual width and slack")
    sense = REQUIRED_WIDTH.match(tail[0].description)
    if not sense or [edge.group(1) for edge in edges] != (["rise", "fall"] if sense.group(1) == "high"
                                                          else ["fall", "rise"]):
        raise ToolError(f"the worst pulse width section checks {tail[0].description!r} between a "
                        f"{edges[0].group(1)} and a {edges[1].group(1)} edge")

    required, actual, slack = (row.time_ps for row in tail)
    check = PulseCheck(PulseWidth(pins[0], sense.group(1), required, actual, slack), opening[0].time_ps,
                       opening[-1].time_ps, closing[0].time_ps, closing[-1].time_ps)
    if abs(check.close_arrival_ps - check.open_arrival_ps - actual) > 0.015 \
            or abs(actual - required - slack) > 0.015:
        raise ToolError(f"the worst pulse width at {pins[0]} does not follow from its edges and required width")
    _status_fits(slack, SLACK.match(tail[2].description).group(1), f"the worst pulse width at {pins[0]}")
    return check


def _pulse_width(sections):
    rows = _pulse_table(sections["pulse width"])
    check = _pulse_check(sections["worst pulse width"])
    least = min(row.slack_ps for row in rows)
    if check.width not in rows or check.width.slack_ps != least:
        raise ToolError(f"the detailed pulse width at {check.width.pin} ({check.width.sense}) is not "
                        f"the worst in the table, whose least slack is {least} ps")
    return check


def _flop_path(lines):
    paths = _paths(lines, "setup between flip-flops")
    if len(paths) != 1 or paths[0].check != "setup":
        raise ToolError("the section of setup between flip-flops holds other than one setup path")
    path = paths[0]
    if not path.data.description.startswith(path.end + "/"):
        raise ToolError(f"the path between flip-flops ends at {path.data.description}, not at {path.end}")
    return path


def _sections_of(text, corner):
    first = text.split("\n", 1)[0]
    if not first.startswith(f"johnson8 at {corner}:"):
        raise ToolError(f"the report begins {first[:60]!r}, not with johnson8 at {corner}")
    sections = _sections(text)
    if any(line.strip() for _, line in sections["end"]):
        raise ToolError(f"line {sections['end'][0][0]}: the report goes on after its end")
    return sections


def parse(text, corner):
    """Timing of the block from a report of flow/johnson8_sta.tcl at this corner."""
    sections = _sections_of(text, corner)
    _check_annotation(sections["annotation"], _unconnected(sections["unconnected nets"]))
    setup = _paths(sections["setup"], "setup")
    hold = _paths(sections["hold"], "hold")
    _flop_path(sections["setup between flip-flops"])
    period, fmax = _min_period(sections["shortest period"])
    pulse = _pulse_width(sections).width
    return Timing(corner, min(path.slack_ps for path in setup), min(path.slack_ps for path in hold),
                  period, fmax, _clock_period(sections["clock"]), pulse.slack_ps, pulse.pin, pulse.sense)


def flop_path(text, corner):
    """The worst setup path between two flip-flops, from the same report."""
    return _flop_path(_sections_of(text, corner)["setup between flip-flops"])


def pulse_check(text, corner):
    """The worst pulse width at a clock pin, with its edges, from the same report."""
    return _pulse_width(_sections_of(text, corner))


def report_path(corner_name, folder=FOLDER):
    return ROOT / folder / f"sta_{corner_name}.rpt"


def run(corner_name, folder=FOLDER):
    """Runs OpenSTA on the routed block at one corner and gives its Timing."""
    corners.corner(corner_name)
    folder = ROOT / folder
    inputs = [ROOT / "views" / "lib" / f"eftune__{corner_name}.lib", folder / "final.v",
              folder / "final.spef", ROOT / SCRIPT, ROOT / SDC]
    missing = [str(path) for path in inputs if not path.is_file()]
    if missing:
        raise ToolError(f"OpenSTA cannot run without {', '.join(missing)}; "
                        f"the block is built by eftune block johnson8")
    program = shutil.which("sta")
    if program is None:
        raise ToolError("sta (OpenSTA) is not on PATH")

    report = report_path(corner_name, folder)
    report.unlink(missing_ok=True)
    named = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    env = dict(os.environ, EFTUNE_CORNER=corner_name, EFTUNE_STA_FOLDER=str(named))
    command = [program, "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT]
    result = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)

    if result.returncode != 0:
        lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
        errors = [line for line in lines if line.startswith("Error")]
        raise ToolError(f"sta exited {result.returncode} at {corner_name}: "
                        f"{(errors or lines or ['no output'])[-1]}")
    if not report.is_file():
        raise ToolError(f"sta exited 0 but wrote no {report}")
    try:
        return parse(report.read_text(), corner_name)
    except ToolError as error:
        raise ToolError(f"{report}: {error}") from None


def summary_line(timing):
    return (f"sta {timing.corner}: setup slack {timing.setup_slack_ps:.1f} ps, "
            f"hold slack {timing.hold_slack_ps:.1f} ps, pulse width slack {timing.pulse_slack_ps:.1f} ps "
            f"at {timing.pulse_pin} ({timing.pulse_sense}), shortest period {timing.shortest_period_ps:.1f} ps "
            f"set by {timing.limit} (setup paths {timing.min_period_ps:.1f} ps, "
            f"pulse width {timing.pulse_period_ps:.1f} ps)")
