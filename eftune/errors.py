class InputError(Exception):
    """Bad input from the user: exit 2 with one line."""


class ToolError(Exception):
    """A tool or a run failed: exit 1 with one line."""


class Interrupted(Exception):
    """Ctrl-C: the command has ended what it started and exits 130."""
