import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load():
    spec = importlib.util.spec_from_file_location("crossings_table",
                                                  os.path.join(ROOT, "benches", "blocks", "crossings_table.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_a_crossing_row_from_its_logs(tmp_path):
    table = load()
    folder = tmp_path / "sf_typ_1.08V_85C"
    write(folder / "ota_gain" / "run.log", "a0_db = 68.1374\na0_swing_db = 59.0061\ngbw_mhz = 158.6\nidd_ma = 1.1636\n")
    write(folder / "channels" / "run.log",
          "dl_nh 0: vo_sen_mv 6 vo_ref_mv 329 dout 0.01 err_pct 1.88 drift_mv 0 ripple_mv 6.76 s_pp_mv 1\n"
          "dl_nh -5: vo_sen_mv -156 vo_ref_mv 329 dout -0.47 err_pct -2.39 drift_mv 0 ripple_mv 6.81 s_pp_mv 5\n")
    write(folder / "noise" / "figures.log", "res_ph = 1.89125\nres_d0_ph = 1.75584\ng_lf = 14.84\namp_d0_v = 0.4882\n")
    row = table.row(str(folder))
    assert row[4] == "68.1 / 59.0 / 159 / 1.16"
    assert row[7] == "2.39 / 6.8"
    assert row[8] == "1.89 / 1.76 / 14.8 / 0.488"
    assert row[0] == "no run" and row[2] == "no run"
    assert table.name("sf_typ_1.08V_85C") == "sf typ 1.08 V 85 C"


def test_a_log_without_its_figures_says_so(tmp_path):
    table = load()
    write(tmp_path / "x" / "ota_gain" / "run.log", "a0_db = 70\n")
    assert table.row(str(tmp_path / "x"))[4] == "no figures"
