import math
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

from eftune.errors import Interrupted
from eftune.sim import deck as deck_module
from eftune.sim import session as session_module
from eftune.sim.parse import PEAK, SimulationError, TROUBLE

PROMPT = re.compile(r"^ngspice \d+ -> ")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# a measure that found no crossing; any other measure error (a missing vector) is trouble
FAILED_MEASURE = re.compile(r"^\s*meas\b.*\bfailed!\s*$|^Error: measure\s.*:\s*out of interval\s*$")
TIME_POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$")
MEASURE_NAME = re.compile(r"measure\s+(\w+)|meas\s+\w+\s+(\w+)")

# repeats of a transient that ngspice stopped at a PWL corner
RETRIES = 2

# a hang guard only; the slowest transient here takes a few seconds
TIMEOUT_PER_COMMAND_S = 300


class Pipe:
    """One interactive ngspice session, driven command by command through its pipes."""

    def __init__(self, folder, group=None, timeout_s=TIMEOUT_PER_COMMAND_S):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(deck_module.SPICEINIT) + "\n")
        self.group = group or session_module.Group()
        self.timeout_s = timeout_s
        self.transients = 0
        self.retries = 0
        self.tran_s = []
        self.peak_mb = None
        self.points = None
        self._ended = False
        self.cpu_s = None
        self._count = 0
        self._log = open(self.folder / "session.log", "w")
        self._lines = queue.Queue()
        self._start = time.monotonic()

        command = session_module._command()
        command[command.index("-b")] = "-p"
        command.remove("session.sp")
        # HOME is the run folder, so ngspice reads this session's .spiceinit and no other
        environment = dict(os.environ, HOME=str(self.folder.resolve()))
        self.process = self.group.start(command, cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self._lines.put(line.rstrip("\n"))
        self._lines.put(None)

    def send(self, *commands, failing=()):
        """Runs the commands and returns ngspice's lines for them, without its prompts.

        Any line that reports trouble raises SimulationError, except a failed measure whose
        name is in failing."""
        # a session whose output has ended takes no more commands, even while its pipe still accepts them
        if self._ended:
            self._stopped()
            raise SimulationError("ngspice is no longer running")
        self._count += 1
        marker = f"eftune done {self._count}"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self._log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._stopped()
            raise SimulationError("ngspice is no longer running") from None

        lines = []
        deadline = time.monotonic() + self.timeout_s
        while True:
            try:
                line = self._lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                session_module._kill(self.process)
                raise SimulationError(f"ngspice gave no answer within {self.timeout_s:g} s to "
                                      f"{commands[0]!r} and was killed") from None
            if line is None:
                self._ended = True
                self._stopped()
                raise SimulationError(f"ngspice ended during {commands[0]!r}")
            self._log.write(line + "\n")
            line = PROMPT.sub("", line)
            if line.strip() == marker:
                break
            if line.strip() and not line.startswith("echo "):
                lines.append(line)

        for line in lines:
            if FAILED_MEASURE.search(line):
                name = MEASURE_NAME.search(line)
                name = name and (name.group(1) or name.group(2))
                if name and name.lower() in failing:
                    continue
            if TROUBLE.search(line) and not _echoed(line, commands):
                raise SimulationError(line.strip())
        return lines

    def _stopped(self):
        if self.group.stopped:
            raise Interrupted("interrupted; ngspice was killed")

    def source(self, path):
        self.send(f"source {Path(path).name}")

    def alter(self, changes):
        """changes {device[parameter]: value or list of values}"""
        lines = []
        for target, value in changes.items():
            if isinstance(value, (list, tuple)):
                value = "[ " + " ".join(f"{v:.6e}" for v in value) + " ]"
            else:
                value = f"{value:.6e}"
            lines.append(f"alter @{target} = {value}")
        self.send(*lines)

    def tran(self, step_s, stop_s, max_step_s):
        """A transient; one that ngspice stops with "timestep too small" is run again.

        ngspice gives up when a step ends a hair before a PWL corner (seen at ss with a 2 ps
        step), so the run is repeated with the step and the largest step 5 % longer, at most
        twice. The repeats are counted."""
        for attempt in range(RETRIES + 1):
            self.transients += 1
            start = time.monotonic()
            try:
                self.send(f"tran {step_s:.4e} {stop_s:.6e} 0 {max_step_s:.4e}")
                break
            except SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == RETRIES:
                    raise
                self.retries += 1
                step_s *= 1.05
                max_step_s *= 1.05
            finally:
                self.tran_s.append(time.monotonic() - start)

    def measure(self, name_to_spec, may_fail=False):
        """{name: measure text} -> {name: value}; a failed measure is None where allowed."""
        names = {name.lower(): name for name in name_to_spec}
        lines = self.send(*(f"meas tran {name} {spec}" for name, spec in name_to_spec.items()),
                          failing=set(names) if may_fail else set())
        values = dict.fromkeys(name_to_spec)
        for line in lines:
            match = VALUE.match(line)
            if match and match.group(1).lower() in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise SimulationError(f"measure {match.group(1)} = {match.group(2)}")
                values[names[match.group(1).lower()]] = value
        failed = set()
        for line in lines:
            found = FAILED_MEASURE.search(line) and MEASURE_NAME.search(line)
            if found:
                failed.add((found.group(1) or found.group(2)).lower())
        missing = [name for name, value in values.items()
                   if value is None and name.lower() not in failed]
        if missing:
            raise SimulationError(f"measure {missing[0]} printed no value")
        return values

    def clear(self):
        """Frees the vectors of the last run, so that memory stays flat over the session."""
        self.send("destroy all")

    def close(self):
        lines = self.send("rusage space")
        sizes = [float(m.group(1)) for m in map(PEAK.match, lines) if m]
        if not sizes:
            raise SimulationError("ngspice printed no program size")
        self.peak_mb = max(sizes)
        if self.transients:
            # the time points of every transient of the session's circuit, repeats included
            counts = [int(m.group(1)) for m in map(TIME_POINTS.match, self.send("rusage tranpoints")) if m]
            if len(counts) != 1:
                raise SimulationError("ngspice printed no count of transient time points")
            self.points = counts[0]
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        usage, _ = session_module._wait(self.process, self.group, self.timeout_s)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        self.wall_s = time.monotonic() - self._start
        self._log.close()
        if self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with status {self.process.returncode}")

    def kill(self):
        if self.process.returncode is None:
            session_module._kill(self.process)
            self.group.reap(self.process)
        if not self._log.closed:
            self._log.close()


def _echoed(line, commands):
    """ngspice echoes a failed command back; that echo alone is not a new error."""
    return any(line.strip() == command.strip() for command in commands)
