import os
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from eftune.errors import Interrupted, InputError
from eftune.sim import deck as deck_module
from eftune.sim.parse import SimulationError, elapsed, measures, peak_mb

# a hang guard only; a healthy bench here runs in a few seconds
TIMEOUT_PER_BENCH_S = 120


@dataclass
class Session:
    folder: Path
    values: dict
    wall_s: float
    cpu_s: float
    peak_mb: float
    times: dict


class Group:
    """The ngspice processes of one command, so that an interrupt can end them all."""

    def __init__(self):
        self._lock = threading.Lock()
        self._processes = set()
        self.stopped = False

    def start(self, command, **options):
        with self._lock:
            if self.stopped:
                raise Interrupted("interrupted before ngspice started")
            process = subprocess.Popen(command, start_new_session=True, **options)
            self._processes.add(process)
        return process

    def reap(self, process):
        """Reaps an exited process; its pid is never signalled after this."""
        with self._lock:
            self._processes.discard(process)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return usage

    def stop(self):
        """Kills the process group of every session still running; none starts after this."""
        with self._lock:
            self.stopped = True
            for process in self._processes:
                _kill(process)


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _command():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise InputError("ngspice is not on PATH")
    # line-buffered stdout keeps ngspice's own lines in order with its error lines
    stdbuf = shutil.which("stdbuf")
    return ([stdbuf, "-oL"] if stdbuf else []) + [ngspice, "-b", "session.sp"]


def _wait(process, group, timeout_s):
    """Waits for the process and its resource use; kills its group after timeout_s."""
    # The exit is seen with WNOWAIT and reaped under the group's lock, so an interrupt never
    # signals a pid that the system may already have handed to another process.
    deadline = time.monotonic() + timeout_s
    while True:
        if os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT):
            return group.reap(process), False
        if time.monotonic() > deadline:
            _kill(process)
            return group.reap(process), True
        time.sleep(0.02)


def run(folder, title, decks, expected, timeout_s=None, group=None):
    """Runs the decks {bench: text} in one ngspice session in folder and reads their measures.

    expected names the measures of each bench. Raises SimulationError on any error line, a
    failed or missing measure, a non-zero exit or the time-out, and Interrupted once the group
    is stopped."""
    group = group or Group()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(deck_module.SPICEINIT) + "\n")
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    (folder / "session.sp").write_text(deck_module.session_script(title, list(decks)))

    command = _command()
    timeout_s = timeout_s or TIMEOUT_PER_BENCH_S * len(decks)
    # HOME is the run folder, so ngspice reads this session's .spiceinit and no other
    environment = dict(os.environ, HOME=str(folder.resolve()))
    log_path = folder / "session.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = group.start(command, cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        usage, timed_out = _wait(process, group, timeout_s)
    wall_s = time.monotonic() - start
    if group.stopped:
        raise Interrupted("interrupted; ngspice was killed")
    log = log_path.read_text(errors="replace")

    if timed_out:
        raise SimulationError(f"ngspice ran past the {timeout_s:g} s time-out and was killed")
    values = measures(log, expected)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with status {process.returncode}")
    return Session(folder, values, wall_s, usage.ru_utime + usage.ru_stime, peak_mb(log),
                   elapsed(log))
