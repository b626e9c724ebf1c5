"""Output codes of SNEL and their divider taps."""

UNITS = 30
REFERENCE = 0.6


def tap(code):
    """Units above gnd of the tap that a code selects: 000 to 011 step up from 15, 100 to 111 down from 20."""
    if code not in range(8):
        raise ValueError(f"{code} is no code from 0 to 7")
    return 20 if code == 4 else 23 - code if code > 4 else 15 - code


def level(code):
    """Exact output of a code, 0.6 V x 30 units over the tap's units."""
    return REFERENCE * UNITS / tap(code)
