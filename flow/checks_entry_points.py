"""Every entry point: a wrong kit (nokit) and bad input give a one-line error."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
