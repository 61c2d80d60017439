import pytest


def refused(eftune, tmp_path, command):
    out_folder = tmp_path / "out"
    out_folder.mkdir()
    args = {"build": ["build", "INVX1", "--out", out_folder], "check": ["check", "INVX1"]}[command]
    code, out, err = eftune(*args)
    assert code == 2, out + err
    assert out == ""
    assert list(out_folder.iterdir()) == []
    lines = err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("eftune: PDK_ROOT")
    return lines[0]


@pytest.mark.parametrize("command", ["build", "check"])
def test_pdk_root_unset(eftune, tmp_path, monkeypatch, command):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    line = refused(eftune, tmp_path, command)
    assert "not set" in line


@pytest.mark.parametrize("command", ["build", "check"])
def test_pdk_root_without_kit(eftune, tmp_path, monkeypatch, command):
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    line = refused(eftune, tmp_path, command)
    assert f"PDK_ROOT={root}" in line
    assert "sky130A" in line
