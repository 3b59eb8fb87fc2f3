import pytest

from rovant.ngspice import MeasurementError
from rovant.stability import deck_figures, least

CHANNELS = """loop 1: low-frequency gain 78.2 dB, unity gain at 3.9E+07 Hz, phase margin 75.8 deg, gain margin 14.5 dB
pm_deg = 65.8
ugf_mhz = 6.24
a0_db = 78.2
gm_db = 14.5
"""
COMPARATOR = """pm_deg = 75.3
ugf_mhz = 238.3
stability: no loop's phase reaches -180 deg, so no gain margin
"""


def test_least_phase_margin_and_its_frequency_in_both_orders():
    channels = deck_figures(CHANNELS, "channels")
    comparator = deck_figures(COMPARATOR, "comparator")
    for decks in ({"channels": channels, "comparator": comparator}, {"comparator": comparator, "channels": channels}):
        worst, figures = least(decks)
        assert worst == "channels"
        assert figures["pm_deg"] == 65.8
        assert figures["ugf_mhz"] == 6.24
        assert figures["gm_db"] == 14.5


def test_the_comparator_can_be_the_worst():
    lower = deck_figures(COMPARATOR.replace("75.3", "52.0"), "comparator")
    worst, figures = least({"channels": deck_figures(CHANNELS, "channels"), "comparator": lower})
    assert (worst, figures["pm_deg"], figures["ugf_mhz"]) == ("comparator", 52.0, 238.3)


def test_least_gain_margin_over_decks_that_have_one():
    a = {"pm_deg": 70.0, "ugf_mhz": 10.0, "gm_db": 9.0}
    b = {"pm_deg": 60.0, "ugf_mhz": 20.0, "gm_db": 12.0}
    assert least({"a": a, "b": b})[1]["gm_db"] == 9.0
    assert least({"b": b, "a": a})[1]["gm_db"] == 9.0
    assert "gm_db" not in least({"c": {"pm_deg": 60.0, "ugf_mhz": 20.0}})[1]


def test_a_deck_without_figures_fails():
    with pytest.raises(MeasurementError):
        deck_figures("stability: 2 check(s) failed, no figures\n", "channels")
    with pytest.raises(MeasurementError):
        deck_figures("pm_deg = 60\n", "channels")
    with pytest.raises(MeasurementError):
        deck_figures("pm_deg = 60\nugf_mhz = 0\n", "channels")
    with pytest.raises(MeasurementError):
        least({})
