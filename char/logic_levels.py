"""How the functional checks read a simulated output as a logic level: one source for the
combinational check (char/func_check.py) and the sequential one (char/seq_func_check.py).

An output above HIGH_FRACTION x VDD reads 1, below LOW_FRACTION x VDD reads 0; a level between
them reads as neither (None, "undecided"), which fails wherever the model says 0 or 1. The
limits are gates: tests/cases/func_levels and the issue 32 case sit at them and just past them
(flow/gate_func_levels.py); tests/char/test_logic_levels.py pins the two numbers.
"""

HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2
UNDECIDED = "undecided"


def read(volts, vdd):
    """-> 1, 0 or None (between the limits) for an output at `volts` with supply `vdd`."""
    if volts > HIGH_FRACTION * vdd:
        return 1
    if volts < LOW_FRACTION * vdd:
        return 0
    return None


def limits_text(vdd):
    """The limits as the checks print them, e.g. '1 > 0.96 V, 0 < 0.24 V'."""
    return "1 > %.4g V, 0 < %.4g V" % (HIGH_FRACTION * vdd, LOW_FRACTION * vdd)


def margins_line(pairs):
    """One line on the levels met where the model says 1 and 0: pairs is [(model value, volts)].
    'LEVELS model 1: lowest 0.961200 V; model 0: highest 0.000000 V' (a side the model never
    asks for reads 'none'). flow/gate_func_levels.py places its cases with it."""
    def side(want, pick):
        vs = [v for e, v in pairs if e == want]
        return "%.6f V" % pick(vs) if vs else "none"
    return "LEVELS model 1: lowest %s; model 0: highest %s" % (side(1, min), side(0, max))
