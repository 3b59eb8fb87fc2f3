import pytest

from rovant import trim
from rovant.ngspice import MeasurementError, spice_number


def test_nominal_rule_signs_and_range():
    assert trim.nominal_rule(6e-9) == 56
    assert trim.nominal_rule(-6e-9) == 8
    assert trim.nominal_rule(0.0) == 32
    assert trim.nominal_rule(7.75e-9) == 63
    with pytest.raises(MeasurementError):
        trim.nominal_rule(8e-9)
    with pytest.raises(MeasurementError):
        trim.nominal_rule(-8.25e-9)


def test_bits_most_significant_first():
    assert trim.bits(32) == [1, 0, 0, 0, 0, 0]
    assert trim.bits(1) == [0, 0, 0, 0, 0, 1]
    assert trim.bits(56) == [1, 1, 1, 0, 0, 0]
    with pytest.raises(MeasurementError):
        trim.bits(64)


def test_spice_numbers():
    assert spice_number("-6n") == pytest.approx(-6e-9)
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1Meg") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("1.2") == 1.2
    for bad in ("", None, "n6", "6 n"):
        with pytest.raises(MeasurementError):
            spice_number(bad)
