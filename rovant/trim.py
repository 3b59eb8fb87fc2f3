"""The trim bench's model, scaled and refitted on the transistors' Vo,ref and Vo,sen."""

import math

from rovant.ngspice import MeasurementError


def scale_gain(params, model_ref, measured_ref):
    """The model with g_s scaled by the transistors' Vo,ref over the model's, both at one code and mismatch.

    g_r stays: it reaches only V(vor), and the search reads V(vos).
    """
    for name, value in (("model's", model_ref), ("transistors'", measured_ref)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementError(f"the {name} Vo,ref is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} Vo,ref is {value!r} V: no reference signal to scale by")
    missing = [name for name in ("gs_re", "gs_im") if name not in params]
    if missing:
        raise MeasurementError(f"no {' or '.join(missing)} in the model's parameters")
    # the right scale: Vo,sen's step per code and Vo,ref are both R w C |V_ref| Re(g e^(j theta)), g_s / g_r held
    scale = measured_ref / model_ref
    scaled = dict(params)
    scaled["gs_re"] = params["gs_re"] * scale
    scaled["gs_im"] = params["gs_im"] * scale
    return scaled


def refit(params, bare, measured):
    """Offset and slope of the model's Vo,sen from transistor runs at two codes.

    bare: {code: the model's Vo,sen with no offset}; measured: {code: the transistors' Vo,sen}. With one code
    only the offset moves.
    """
    codes = sorted(measured)
    fitted = dict(params)
    if len(codes) == 1:
        fitted["vos_sen"] = measured[codes[0]] - bare[codes[0]]
        return fitted
    low, high = codes[0], codes[-1]
    if bare[high] == bare[low]:
        raise MeasurementError(f"the model gives the same Vo,sen at codes {low} and {high}: no slope to fit")
    slope = (measured[high] - measured[low]) / (bare[high] - bare[low])
    if slope <= 0:
        raise MeasurementError(f"model and transistors move in opposite senses between codes {low} and {high}")
    fitted["gs_re"] = params["gs_re"] * slope
    fitted["gs_im"] = params["gs_im"] * slope
    fitted["vos_sen"] = measured[low] - slope * bare[low]
    return fitted
