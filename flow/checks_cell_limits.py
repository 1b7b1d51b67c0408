"""Cell-level gates at their limit and just past it: re-simulation, slot fit, LEF pin, DC test."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
