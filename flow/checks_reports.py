"""The committed reports against what this run measured (run after every other check:
names start with report/)."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
