import pytest

from rovant import trim
from rovant.ngspice import MeasurementError, spice_number


def test_gain_scale_is_the_transistors_vo_ref_over_the_models():
    params = {"gs_re": 0.8, "gs_im": -0.15, "gr_re": 0.8, "vdd": 1.2}
    up = trim.scale_gain(params, 0.200, 0.250)
    assert up["gs_re"] == pytest.approx(1.0) and up["gs_im"] == pytest.approx(-0.1875)
    down = trim.scale_gain(params, 0.250, 0.200)
    assert down["gs_re"] == pytest.approx(0.64) and down["gs_im"] == pytest.approx(-0.12)
    assert up["gr_re"] == 0.8 and up["vdd"] == 1.2
    assert params["gs_re"] == 0.8


def test_gain_scale_refuses_a_missing_or_garbled_reference():
    params = {"gs_re": 0.8, "gs_im": -0.15}
    for model_ref, measured_ref in ((0.0, 0.2), (0.2, -0.25), (-0.2, -0.25), (float("nan"), 0.2),
                                    (0.2, float("inf")), (None, 0.2), (0.2, "0.25"), (True, 0.2)):
        with pytest.raises(MeasurementError):
            trim.scale_gain(params, model_ref, measured_ref)
    with pytest.raises(MeasurementError):
        trim.scale_gain({"gs_re": 0.8}, 0.2, 0.25)


def test_refit_on_one_code_moves_only_the_offset():
    fitted = trim.refit({"gs_re": 0.8, "gs_im": -0.15}, {32: 0.010}, {32: 0.013})
    assert fitted["vos_sen"] == pytest.approx(0.003)
    assert fitted["gs_re"] == 0.8 and fitted["gs_im"] == -0.15


def test_refit_on_two_codes_in_either_order():
    # transistors: Vo = 0.002 + 0.9 * bare
    bare = {32: -0.200, 8: 0.010}
    measured = {32: 0.002 + 0.9 * -0.200, 8: 0.002 + 0.9 * 0.010}
    for order in (measured, dict(reversed(list(measured.items())))):
        fitted = trim.refit({"gs_re": 0.8, "gs_im": -0.15}, bare, order)
        assert fitted["gs_re"] == pytest.approx(0.72)
        assert fitted["gs_im"] == pytest.approx(-0.135)
        assert fitted["vos_sen"] == pytest.approx(0.002)


def test_refit_refuses_opposite_senses_and_no_slope():
    with pytest.raises(MeasurementError):
        trim.refit({"gs_re": 0.8, "gs_im": 0.0}, {32: -0.2, 8: 0.01}, {32: 0.2, 8: 0.0})
    with pytest.raises(MeasurementError):
        trim.refit({"gs_re": 0.8, "gs_im": 0.0}, {32: 0.01, 8: 0.01}, {32: 0.2, 8: 0.0})


def test_spice_numbers():
    assert spice_number("-6n") == pytest.approx(-6e-9)
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1Meg") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("1.2") == 1.2
    for bad in ("", None, "n6", "6 n"):
        with pytest.raises(MeasurementError):
            spice_number(bad)
