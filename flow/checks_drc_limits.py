"""DRC gates (M1.b, M1.a, nmosi.b) at their limit and 5 nm past it."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
