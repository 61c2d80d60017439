import pytest

from eftune.cli import main


@pytest.fixture
def eftune(capsys):
    """Runs the CLI in this process and gives its exit code, stdout and stderr."""

    def run(*args):
        code = main([str(a) for a in args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    return run
