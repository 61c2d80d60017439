import json
import shutil
from concurrent.futures import Future
from pathlib import Path

import pytest

from eftune import characterise, liberty, registry, views
from eftune.characterise import inputs, jobs
from eftune.errors import InputError, ToolError
from eftune.sim import corners, deck

TT = "tt_025C_1v80"
CELL = "INVX1"


@pytest.fixture
def job(tmp_path, monkeypatch):
    """INVX1 at tt with its netlist and a small model kit under tmp_path."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    for name in deck.MODEL_FILES:
        path = combined / name.format(process="tt")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {path.name}\n")
    (combined / "corners" / "tt.spice").write_text(
        '* corner\n.include "all.spice"\n.lib "../continuous/library.spice" tt\n')
    (combined / "corners" / "all.spice").write_text('.include "../../../libs.ref/deep.spice"\n')
    (combined / "continuous" / "library.spice").write_text(".lib tt\n.model n nmos\n.endl\n")
    (tmp_path / "pdk" / "sky130A" / "libs.ref").mkdir()
    (tmp_path / "pdk" / "sky130A" / "libs.ref" / "deep.spice").write_text(".model p pmos\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL} A Y VDD VSS\n.ends\n")
    monkeypatch.setattr(jobs, "EXTRACTED", tmp_path / "extracted")
    corner = corners.corner(TT)
    return characterise.Job(CELL, corner, tmp_path / "char" / CELL / TT)


def stored(job):
    job.json_path.parent.mkdir(parents=True, exist_ok=True)
    job.json_path.write_text(json.dumps({"cell": job.cell, "inputs": inputs.record(job)}))


def test_unchanged_inputs_keep_the_stored_figures(job):
    assert inputs.record(job) == inputs.record(job)
    models = [name for name in inputs.record(job) if name.startswith("model ")]
    assert "model libs.ref/deep.spice" in models
    assert "model libs.tech/combined/continuous/library.spice" in models
    assert len(models) == len(deck.MODEL_FILES) + 3
    stored(job)
    assert inputs.fresh(job)["cell"] == CELL


@pytest.mark.parametrize("change", ["netlist", "deep model", "index"])
def test_a_changed_input_runs_again(job, tmp_path, monkeypatch, change):
    stored(job)
    if change == "netlist":
        (tmp_path / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL} A Y VDD VSS VNB\n.ends\n")
    elif change == "deep model":
        (tmp_path / "pdk" / "sky130A" / "libs.ref" / "deep.spice").write_text(".model p pmos level=54\n")
    else:
        monkeypatch.setattr(registry, "LOADS_PF", registry.LOADS_PF + (0.3,))
    assert inputs.fresh(job) is None


def test_a_changed_characteriser_module_runs_again(job, tmp_path, monkeypatch):
    package = tmp_path / "eftune"
    shutil.copytree(inputs.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(inputs, "PACKAGE", package)
    names = {path.relative_to(tmp_path).as_posix() for path in inputs.module_files(package)}
    assert {"eftune/characterise/jobs.py", "eftune/characterise/tables.py", "eftune/characterise/inputs.py",
            "eftune/search.py", "eftune/stimulus.py", "eftune/sim/deck.py", "eftune/registry.py"} <= names
    stored(job)
    assert inputs.fresh(job) is not None
    with (package / "characterise" / "tables.py").open("a") as file:
        file.write("\nSETTLE = 2\n")
    assert inputs.fresh(job) is None


def test_an_include_of_a_missing_file_is_refused(job, tmp_path):
    (tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "corners" / "all.spice").write_text(
        '* all\n.include "gone.spice"\n')
    with pytest.raises(InputError, match=r"corners/all.spice:2: gone.spice does not exist"):
        inputs.record(job)


@pytest.mark.parametrize("text", ["{\"cell\": \"INVX1\", \"inp", "{\"cell\": \"INVX1\"}", "[]"])
def test_garbled_or_unrecorded_figures_run_again(job, text):
    job.json_path.parent.mkdir(parents=True)
    job.json_path.write_text(text)
    assert inputs.fresh(job) is None


def test_a_missing_ngspice_is_an_error(job, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        inputs.record(job)


def test_views_keeps_fresh_figures_unless_forced(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(Path(__file__).resolve().parent / "cases" / "verilog")
    from synthetic_library import figures

    def plan(cell, corner, out):
        return characterise.Job(cell, corners.corner(corner), tmp_path / "char" / cell / corner)

    ran = []

    def run_all(jobs, runner):
        found = {}
        for job in jobs:
            ran.append(job.cell)
            found[id(job)] = Future()
            found[id(job)].set_result(figures(job.cell, job.corner.name))
        return found

    monkeypatch.setattr(views.characterise, "plan", plan)
    monkeypatch.setattr(views, "run_all", run_all)
    monkeypatch.setattr(inputs, "record", lambda job: {"cell": job.cell})
    for cell in ("INVX1", "BUFX2"):
        (tmp_path / "char" / cell).mkdir(parents=True)
    (tmp_path / "char" / "INVX1" / f"{TT}.json").write_text(
        json.dumps({**figures("INVX1", TT), "inputs": {"cell": "INVX1"}}))
    (tmp_path / "char" / "BUFX2" / f"{TT}.json").write_text(
        json.dumps({**figures("BUFX2", TT), "inputs": {"cell": "INVX2"}}))

    assert views.command(TT, tmp_path / "views", cells=["INVX1", "BUFX2"]) == 0
    assert ran == ["BUFX2"]
    assert (f"INVX1 at {TT}: inputs unchanged since {TT}.json, not simulated again (--force simulates)"
            in capsys.readouterr().out)
    assert list(liberty.read(tmp_path / "views" / "lib" / f"eftune__{TT}.lib")["cells"]) == ["INVX1", "BUFX2"]

    ran.clear()
    assert views.command(TT, tmp_path / "views", cells=["INVX1", "BUFX2"], force=True) == 0
    assert sorted(ran) == ["BUFX2", "INVX1"]
    assert "inputs unchanged" not in capsys.readouterr().out


def test_a_run_that_cannot_record_its_inputs_keeps_the_last_figures(job, tmp_path, monkeypatch):
    stored(job)
    before = job.json_path.read_text()
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        jobs.run(job)
    assert job.json_path.read_text() == before
