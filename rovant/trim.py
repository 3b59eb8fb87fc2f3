"""Trim codes of the cancellation array: 0.25 nH of coil mismatch a step, 32 nominal."""

from rovant.ngspice import MeasurementError

NOMINAL = 32
STEP = 0.25e-9
CODES = 64


def nominal_rule(lmis):
    """The code that the ideal array needs for a coil mismatch lmis (H): 32 + lmis / 0.25 nH."""
    code = NOMINAL + round(lmis / STEP)
    if not 0 <= code < CODES:
        raise MeasurementError(f"coil mismatch {lmis * 1e9:g} nH is outside the trim range")
    return code


def bits(code):
    """TRIM[5:0] of a code, most significant first."""
    if not 0 <= code < CODES or int(code) != code:
        raise MeasurementError(f"no trim code {code}")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]
