"""Tests of the datasheet curves and plots"""

import importlib.util
import json
import math

import matplotlib.image
import pytest

from atrium import blocks, curves
from atrium.blocks import ROOT, SimulationError


def load_plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_whole_coils_of_the_balun_give_its_coupling_and_turns():
    balun = blocks.balun_elements(ROOT / "spice" / "balun.spice")
    secondary, tertiary, mutual = curves.whole_coils(balun)
    assert secondary == pytest.approx(5e-9, rel=1e-3)
    assert tertiary == pytest.approx(35e-9, rel=1e-3)
    assert mutual / math.sqrt(secondary * tertiary) == pytest.approx(0.89, rel=1e-3)


def test_a_half_coil_turned_round_is_refused():
    balun = blocks.balun_elements(ROOT / "spice" / "balun.spice")
    start, end, value = balun["coils"]["L2b"]
    balun["coils"]["L2b"] = (end, start, value)
    with pytest.raises(SimulationError, match="L2b"):
        curves.whole_coils(balun)


def test_sweep_skips_the_lo_and_every_if_was_run():
    assert len(curves.SWEEP) == 80
    assert curves.LO not in curves.SWEEP
    for frequency in curves.SWEEP + curves.TRANSISTOR_POINTS:
        assert abs(frequency - curves.LO) in curves.IF_POINTS
    assert set(curves.TRANSISTOR_POINTS) <= set(curves.SWEEP)


def test_point_deck_writes_its_own_data_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = curves.point_deck("point405", {"code": 8, "ftone": "4.05e+08"}).read_text()
    assert "wrdata point405.dat " in text
    assert "main.dat" not in text
    assert text.splitlines()[-3:] == [".param code=8", ".param ftone=4.05e+08", ".end"]
    # the co-simulated sequencer reads its netlist through a link in the run folder
    assert 'sim_args=["./cosim_rx_seq.vvp"]' in text
    assert (tmp_path / "cosim_rx_seq.vvp").resolve() == (curves.ROOT / "build" / "rtl" / "rx_seq.vvp").resolve()


def synthetic_curves():
    """A curves.json of made-up values with the layout that the curves bench writes."""
    sweep = curves.SWEEP
    swept = {code: {"gain_db": [40 - abs(f - 410e6) / 4e6 for f in sweep],
                    "pipeline_gain_db": [24 - abs(f - 400e6) / 4e6 for f in sweep],
                    "s11_db": [-5 - 20 / (1 + ((f - 405e6) / 5e6) ** 2) for f in sweep]} for code in ("6", "8")}
    times = [50 + step for step in range(301)]
    return {"corner": "tt", "lo_hz": 400e6, "trimmed_code": 6,
            "model": {"frequency_hz": sweep, "codes": swept},
            "depth": {"nodes": ["N-path", "1", "2", "3", "4", "5"], "model_db": {"6": [11, 16, 19, 21, 23, 24],
                                                                                  "8": [11, 16, 19.5, 21.5, 23, 24]},
                      "closed_form_db": [11, 17, 21.6, 24.6, 26.8, 28.6], "closed_form_code": 8, "av": 2.35},
            "transistors": {"code": 8, "frequency_hz": curves.TRANSISTOR_POINTS, "gain_db": [30, 41, 43, 42, 40],
                            "pipeline_gain_db": [23, 23.5, 24, 23.5, 23], "s11_db": [-12, -20, -14, -11, -9]},
            "settling": {"time_ns": times, "envelope_v": [0.1 * (1 - math.exp(-t / 40)) for t in times],
                         "final_v": 0.1, "window_ns": 100, "settle_ns": 150, "ready_ns": 179},
            "limits": {"s11_db": -10, "settle_ns": 200}}


def test_plots_are_small_pictures_of_the_expected_size(tmp_path):
    source = tmp_path / "curves.json"
    source.write_text(json.dumps(synthetic_curves()))
    assert load_plots().main([str(source), str(tmp_path / "doc")]) == 0
    for name in ("gain_vs_frequency", "s11_vs_frequency", "gain_vs_depth", "settling"):
        path = tmp_path / "doc" / f"{name}.png"
        print(f"test_curves: {name}.png is {path.stat().st_size} bytes")
        assert path.stat().st_size < 80_000
        assert matplotlib.image.imread(path).shape[:2] == (400, 640)


def test_plots_fail_on_a_curves_file_without_settling(tmp_path):
    values = synthetic_curves()
    del values["settling"]
    source = tmp_path / "curves.json"
    source.write_text(json.dumps(values))
    assert load_plots().main([str(source), str(tmp_path / "doc")]) == 1
