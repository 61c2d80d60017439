import math
import re

from eftune.errors import ToolError

BEGIN = re.compile(r"^eftune bench (\S+)\s*$")
END = re.compile(r"^eftune end (\S+)\s*$")
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)")
PEAK = re.compile(r"^Maximum ngspice program size =\s*(\S+) MB")

# ngspice reports trouble in many wordings and still exits 0, so any of these voids the session
TROUBLE = re.compile(r"\berror\b|\berr\b|\bfailed\b|\bfatal\b|undefined|could not|cannot|"
                     r"can't|unknown|not parsed|no circuit|too small|aborted|interrupted|"
                     r"singular|\bnan\b", re.IGNORECASE)


class SimulationError(ToolError):
    """ngspice failed, a measure failed or is missing."""

    def __init__(self, line, bench=None):
        self.line = line
        self.bench = bench
        super().__init__(f"{bench}: {line}" if bench else line)


def sections(log):
    """The lines of each bench between its markers, and the lines outside any bench."""
    found = {}
    outside = []
    current = None
    for line in log.splitlines():
        begin = BEGIN.match(line)
        end = END.match(line)
        if begin:
            current = begin.group(1)
            found[current] = []
        elif end:
            if end.group(1) != current:
                raise SimulationError(f"bench {end.group(1)} ended outside its own section")
            current = None
        elif current:
            found[current].append(line)
        else:
            outside.append(line)
    return found, outside


def first_trouble(lines):
    for line in lines:
        if TROUBLE.search(line):
            return line.strip()
    return None


def measures(log, expected):
    """Reads {bench: {measure: value}} from a session log; expected gives each bench's names.

    Any error line, failed or missing measure raises SimulationError, so no figure is ever
    taken from a broken run."""
    found, outside = sections(log)

    line = first_trouble(outside)
    if line:
        raise SimulationError(line)
    for bench in found:
        line = first_trouble(found[bench])
        if line:
            raise SimulationError(line, bench)

    values = {}
    for bench, names in expected.items():
        if bench not in found:
            raise SimulationError("no output; the session stopped before this bench", bench)
        printed = {}
        for line in found[bench]:
            match = MEASURE.match(line)
            if match:
                printed[match.group(1).lower()] = match.group(2)
        values[bench] = {}
        for name in names:
            if name.lower() not in printed:
                raise SimulationError(f"measure {name} is missing", bench)
            try:
                value = float(printed[name.lower()])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"measure {name} = {printed[name.lower()]}", bench)
            values[bench][name] = value
    return values


def elapsed(log):
    """Per bench, seconds to load its deck and to run it, from the session's rusage lines."""
    found, _ = sections(log)
    times = {}
    for bench, lines in found.items():
        marks = [float(m.group(1)) for m in map(ELAPSED.match, lines) if m]
        if len(marks) == 3:
            times[bench] = {"load_s": round(marks[1] - marks[0], 3),
                            "run_s": round(marks[2] - marks[1], 3)}
    return times


def peak_mb(log):
    """The largest size of the ngspice process, as it reports at the end of the session."""
    sizes = [float(m.group(1)) for m in map(PEAK.match, log.splitlines()) if m]
    if not sizes:
        raise SimulationError("ngspice printed no program size")
    return max(sizes)
