import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from eftune.template import ROOT

# stand-in ngspice: it and a child of its own sleep, so the whole process group must be ended
SLEEPER = """#!/bin/sh
sleep 300 &
echo $! >> "{pids}"
echo $$ >> "{pids}"
wait
"""

# eftune measure with its figures in a scratch folder and two workers, so two jobs queue
RUNNER = """
import os
import sys
from pathlib import Path

from eftune import measure
from eftune.cli import main

measure.OUT = Path(sys.argv[1])
os.cpu_count = lambda: 2
sys.exit(main(sys.argv[2:]))
"""

CELLS = ("INVX1", "DFFRX1")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def alive(pid):
    # a zombie that no init reaps is dead for this purpose
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except FileNotFoundError:
        return False
    return "\nState:\tZ" not in status


def wait_for_lines(path, count, polls=600):
    for _ in range(polls):
        if path.is_file() and len(path.read_text().split()) >= count:
            return
        time.sleep(0.05)
    raise AssertionError(f"{path} never reached {count} lines")


def test_ctrl_c_ends_every_session_and_leaves_no_figure(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    pids = tmp_path / "pids"
    stand_in = folder / "ngspice"
    stand_in.write_text(SLEEPER.format(pids=pids))
    stand_in.chmod(0o755)

    # figures and run folders of an earlier run
    out = tmp_path / "measure"
    for cell in CELLS:
        for corner in CORNERS:
            (out / cell / corner).mkdir(parents=True)
            (out / cell / f"{corner}.json").write_text(json.dumps({"cell": cell}))

    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PYTHONPATH=str(ROOT))
    process = subprocess.Popen(
        [sys.executable, "-c", RUNNER, str(out), "measure", *CELLS, "--corners", ",".join(CORNERS)],
        cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        wait_for_lines(pids, 4)
        process.send_signal(signal.SIGINT)
        time.sleep(0.05)
        process.send_signal(signal.SIGINT)
        out_text, err_text = process.communicate(timeout=60)
        check(process.returncode, out_text, err_text, pids, out)
    finally:
        # what a failed run left behind
        if process.poll() is None:
            process.kill()
        for pid in pids.read_text().split() if pids.is_file() else []:
            if alive(int(pid)):
                os.kill(int(pid), signal.SIGKILL)


def check(code, out_text, err_text, pids, out):
    assert code == 130, err_text
    assert out_text == ""
    lines = err_text.splitlines()
    assert len(lines) == 1, err_text
    assert lines[0] == ("eftune: interrupted; 4 of 4 sessions stopped or cancelled, their run "
                        "folders and figures removed")

    # two sessions ran, the two queued ones never started
    started = [int(pid) for pid in pids.read_text().split()]
    assert len(started) == 4
    for _ in range(100):
        if not any(alive(pid) for pid in started):
            break
        time.sleep(0.05)
    assert not [pid for pid in started if alive(pid)]

    for cell in CELLS:
        assert sorted(path.name for path in (out / cell).iterdir()) == []
