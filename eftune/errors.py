class InputError(Exception):
    """Bad input from the user: exit 2 with one line."""


class ToolError(Exception):
    """A tool or a run failed: exit 1 with one line."""
