"""The routed block's timing spec against what the flow writes, and its planted change."""


def checks():
    """(name, shell command) pairs for flow/checks.py."""
    return []
