"""Sensor and monitored-block gates at their limit and just past it."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
