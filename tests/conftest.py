import pytest

from eftune.cli import main

EPSILON_OX = 3.9 * 8.854e-12
# toxe of the kit's models (models_fet.spice and the special_nfet_01v8 pm3 file)
TOXE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__special_nfet_01v8": 4.148e-9,
        "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}


@pytest.fixture
def eftune(capsys):
    """Runs the CLI in this process and gives its exit code, stdout and stderr."""

    def run(*args):
        code = main([str(a) for a in args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    return run


@pytest.fixture
def gate_farads():
    """W L Cox of a device line of an extracted netlist, as a second source to ngspice."""

    def farads(element):
        area = float(element.params["w"]) * float(element.params["l"]) * 1e-12
        return EPSILON_OX / TOXE[element.model] * area

    return farads
