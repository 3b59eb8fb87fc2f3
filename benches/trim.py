"""Offset after trim at one coil mismatch: the trim search on the model, anchored on the transistors.

The whole front end runs at dL = 0 and code 32 (the untrimmed value). The search runs on the model, whose
C_drr(code) comes from an AC run of the drawn array, whose sensor gain g_s is scaled by the transistors' Vo,ref
over its own at code 32, and whose offset is set so that it gives the transistors' Vo,sen at code 32. The
transistors run at the first pick; the model's offset and slope are refitted from the two runs and the search
runs again; the transistors run a third time only if the code moved. The offset is D_out of the last
transistor run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rovant import bench, dout, model, search, trim  # noqa: E402
from rovant.ngspice import MeasurementError, run_command, spice_number  # noqa: E402

NOMINAL = 32


def transistors(folder, lmis, code):
    """Vo,sen, Vo,ref and D_out of the whole front end at dL = 0, one code."""
    figures = dout.whole_circuit(folder, 0.0, lmis, code)
    return figures["vo_sen_mv"] * 1e-3, figures["vo_ref_mv"] * 1e-3, figures["dout"]


def model_output(folder, params, lmis_nh, code):
    """Vo,sen and Vo,ref of the model at dL = 0, one code."""
    _, vo_sen, vo_ref = model.run(folder, params, [0.0], code=code, lmis_nh=lmis_nh)
    return float(vo_sen[0]), float(vo_ref[0])


def pick(folder, params, lmis_nh, number):
    """The code that the trim search (RTL through d_cosim) picks on the model; a search that never ends fails."""
    code, sat, busy, done = search.search(folder, params, lmis_nh)
    if busy or not done:
        raise MeasurementError(f"search {number} did not finish (busy {busy}, done {done}) in {folder}")
    print(f"search {number}: code {code}, sat {sat}")
    return code


def main():
    lmis = spice_number(bench.setting("LMIS"))
    lmis_nh = lmis * 1e9
    folder = bench.setting("DIR")

    # the model: typical channel parameters, this corner's array and supply, no compression
    typical = model.defaults(os.path.join(bench.ROOT, "model/rovant_fe.va"))
    params = {"vdd": float(bench.setting("VDD")), "vlim": model.VLIM_LINEAR,
              "gs_re": typical["gs_re"], "gs_im": typical["gs_im"]}
    rho_base, rho_weights, _ = model.rho_bits(model.array(os.path.join(folder, "array")))
    params.update({"rho_re": rho_base.real, "rho_im": rho_base.imag})
    for bit, weight in zip(range(5, -1, -1), rho_weights):
        params.update({f"rho{bit}_re": weight.real, f"rho{bit}_im": weight.imag})

    measured = {}
    bare = {}
    douts = {}
    measured[NOMINAL], vo_ref, douts[NOMINAL] = transistors(os.path.join(folder, "code32"), lmis, NOMINAL)

    # this corner's channel gain, from the reference channel
    _, model_ref = model_output(os.path.join(folder, "typical32"), params, lmis_nh, NOMINAL)
    params = trim.scale_gain(params, model_ref, vo_ref)
    print(f"gain scale {vo_ref / model_ref:.4f}: Vo,ref {1e3 * vo_ref:.2f} mV, the model's {1e3 * model_ref:.2f} mV")
    bare[NOMINAL], _ = model_output(os.path.join(folder, "model32"), params, lmis_nh, NOMINAL)

    # first pick, anchored at code 32
    code = pick(os.path.join(folder, "search1"), trim.refit(params, bare, measured), lmis_nh, 1)
    if code != NOMINAL:
        measured[code], _, douts[code] = transistors(os.path.join(folder, f"code{code}"), lmis, code)
        bare[code], _ = model_output(os.path.join(folder, f"model{code}"), params, lmis_nh, code)

        # refit on both runs, search again; a third run only if the code moved
        code = pick(os.path.join(folder, "search2"), trim.refit(params, bare, measured), lmis_nh, 2)
        if code not in douts:
            measured[code], _, douts[code] = transistors(os.path.join(folder, f"code{code}"), lmis, code)

    print(f"dout_untrimmed_pct = {100 * douts[NOMINAL]:.6g}")
    print(f"dout_pct = {100 * douts[code]:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    run_command("trim", main)
