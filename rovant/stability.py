"""Stability figures of several loop decks taken together: the least phase margin and gain margin."""

from rovant.ngspice import MeasurementError, read_figures, require


def deck_figures(log, name):
    """pm_deg and ugf_mhz (and gm_db where a phase reaches -180 deg) from one deck's log."""
    found = read_figures(log)
    require(found, "pm_deg", "ugf_mhz")
    figures = {key: found[key] for key in ("pm_deg", "ugf_mhz", "gm_db", "a0_db") if key in found}
    if not figures["ugf_mhz"] > 0:
        raise MeasurementError(f"{name}: unity-gain frequency {figures['ugf_mhz']} MHz")
    return figures


def least(decks):
    """Figures of the loop with the least phase margin over {deck name: figures}, and the least gain margin.

    a0_db is the first deck's.
    """
    if not decks:
        raise MeasurementError("no loop decks")
    names = list(decks)
    worst = min(names, key=lambda name: decks[name]["pm_deg"])
    combined = {"pm_deg": decks[worst]["pm_deg"], "ugf_mhz": decks[worst]["ugf_mhz"]}
    margins = [decks[name]["gm_db"] for name in names if "gm_db" in decks[name]]
    if margins:
        combined["gm_db"] = min(margins)
    if "a0_db" in decks[names[0]]:
        combined["a0_db"] = decks[names[0]]["a0_db"]
    return worst, combined
