"""Tests of the noise estimate."""

import json
import math
import os
from pathlib import Path

import pytest

from atrium import noise
from atrium.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
CELLS = ["balun", "trim_bank", "gmc", "gmc_bias"]


@pytest.fixture
def kit(tmp_path):
    """tt header and schematic cells, as signoff passes them to a command bench."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for model in MODELS:
        assert (combined / model).is_file(), f"{combined / model} missing"
        lines.append(f".include {combined / model}")
    lines += [".temp 27", ".param vdd=1.8"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'spice' / (cell + '.spice')}\n" for cell in CELLS))
    return header, netlist


# noise arithmetic

def test_term_equal_to_source_gives_3_01_db():
    print("noise test: one term equal to the source")
    source = noise.source_density(300.0)
    assert noise.combine({"equal": source}, source).nf_db == pytest.approx(3.0103, abs=0.002)


def test_matched_source_is_0_455_nv():
    assert noise.source_density(300.0) == pytest.approx(0.455e-9, rel=2e-3)


def test_terms_add_in_power():
    source = 1e-9
    result = noise.combine({"a": 1e-9, "b": 1e-9}, source)
    assert result.nf_db == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert result.shares == {"a": pytest.approx(0.5), "b": pytest.approx(0.5)}


def test_largest_term_in_both_orders():
    source = 1e-9
    assert noise.combine({"small": 1e-10, "large": 3e-10}, source).largest == "large"
    assert noise.combine({"large": 3e-10, "small": 1e-10}, source).largest == "large"
    shares = noise.combine({"small": 1e-10, "large": 3e-10}, source).shares
    assert shares["large"] == pytest.approx(0.9)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_ktc_of_1_pf_at_300_k():
    print("noise test: kT/C of 1 pF")
    assert noise.ktc_rms(1e-12, 300.0) == pytest.approx(64.4e-6, rel=1e-3)


def test_held_ktc_at_low_frequency():
    # kT/C held for the whole period is kT/C spread white over 0 to f_LO/2, and a 0.75 hold keeps 0.75 of its amplitude
    assert noise.held_density(1e-12, 300.0, 1.0, 400e6) == pytest.approx(64.36e-6 / math.sqrt(200e6), rel=1e-3)
    assert noise.held_density(1e-12, 300.0, 0.75, 400e6) == pytest.approx(0.75 * 64.36e-6 / math.sqrt(200e6), rel=1e-3)
    with pytest.raises(NoiseError):
        noise.held_density(1e-12, 300.0, 1.5)
    with pytest.raises(NoiseError):
        noise.held_density(1e-12, 300.0, 0.0)


def test_refer_through_gain_of_10():
    print("noise test: referral through a gain of 10")
    assert noise.refer(5e-9, 10.0) == pytest.approx(5e-10)
    assert noise.refer(5e-9, noise.from_db(20.0)) == pytest.approx(5e-10)


def test_sampled_term_is_differential_with_the_sideband_credit():
    # Two nodes add in power and I + jQ halves it against the wanted sideband, so one node's density is left
    terms = noise.sampled_terms([1e-12, 1e-12], [1.0, 1.0], [0.0, 0.0], 20.0, 300.0, 400e6)
    assert set(terms) == {"npath_node_ktc", "stage1_ktc"}
    assert terms["stage1_ktc"] == pytest.approx(4.551e-9 / 10, rel=1e-3)


def test_sampled_term_follows_its_transfer_and_hold():
    plain = noise.sampled_terms([1e-12, 1e-12], [1.0, 1.0], [0.0, 0.0], 20.0, 300.0)
    through = noise.sampled_terms([1e-12, 1e-12], [1.0, 0.5], [0.0, 6.0206], 20.0, 300.0)
    assert through["stage1_ktc"] == pytest.approx(plain["stage1_ktc"], rel=1e-4)
    assert through["npath_node_ktc"] == pytest.approx(plain["npath_node_ktc"])
    larger = noise.sampled_terms([1e-12, 4e-12], [1.0, 1.0], [0.0, 0.0], 20.0, 300.0)
    assert larger["stage1_ktc"] == pytest.approx(plain["stage1_ktc"] / 2)
    with pytest.raises(NoiseError):
        noise.sampled_terms([1e-12, 1e-12], [1.0], [0.0, 0.0], 20.0, 300.0)


def test_npath_equivalent_for_four_paths():
    values = noise.npath_equivalent(76.0, 2.5e-12, 400e6)
    assert values["rp"] == pytest.approx(4.2794 * 126.0, rel=1e-4)
    assert values["cp"] == pytest.approx(2.4674 * 2.5e-12, rel=1e-4)
    resonance = 1 / (2 * math.pi * math.sqrt(values["lp"] * values["cp"]))
    assert resonance == pytest.approx(400e6, rel=1e-9)


# bad inputs

def test_empty_terms_fail():
    print("noise test: empty and NaN terms")
    with pytest.raises(NoiseError, match="no noise terms"):
        noise.combine({}, 1e-9)


def test_nan_term_fails():
    with pytest.raises(NoiseError, match="nan"):
        noise.combine({"good": 1e-10, "bad": float("nan")}, 1e-9)


def test_negative_term_and_bad_source_fail():
    with pytest.raises(NoiseError):
        noise.combine({"bad": -1e-10}, 1e-9)
    with pytest.raises(NoiseError):
        noise.combine({"good": 1e-10}, float("nan"))


def test_bad_gain_and_capacitance_fail():
    with pytest.raises(NoiseError):
        noise.refer(1e-9, 0.0)
    with pytest.raises(NoiseError):
        noise.refer(1e-9, float("nan"))
    with pytest.raises(NoiseError):
        noise.ktc_rms(0.0, 300.0)
    with pytest.raises(NoiseError):
        noise.sampled_terms([1e-12, 2e-12], [1.0, 1.0], [0.0], 20.0, 300.0)


def test_inputs_case_reads():
    inputs = json.loads((CASES / "noise_tt.json").read_text())
    noise.check_inputs(inputs)
    assert len(inputs["node_c_f"]) == len(inputs["node_gain_db"]) == 6


@pytest.mark.parametrize("change", [
    {"ron_ohm": None},
    {"node_transfer_db": None},
    {"node_gain_db": [8.6, 23.9]},
    {"hold_fraction": 0.75},
    {"pb_gain_db": float("nan")},
    {"source_c_f": True},
    {"node_c_f": [2.6e-12, 123e-15, "45f", 28e-15, 18e-15, 36e-15]},
])
def test_bad_inputs_fail(change):
    inputs = json.loads((CASES / "noise_tt.json").read_text())
    for key, value in change.items():
        if value is None:
            del inputs[key]
        else:
            inputs[key] = value
    with pytest.raises(NoiseError):
        noise.check_inputs(inputs)


def test_main_without_header_fails(tmp_path, capsys):
    status = noise.main([str(CASES / "noise_tt.json"), "--header", str(tmp_path / "none.spice"),
                         "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)])
    assert status == 1
    assert "not found" in capsys.readouterr().err


# ngspice output

def test_device_groups_and_sum():
    listing = {
        "onoise_spectrum": math.sqrt(3e-18 + 4e-18),
        "onoise_rsrc": math.sqrt(3e-18),
        "onoise_rsrc_thermal": math.sqrt(3e-18),
        "onoise.m.xg.xminput_ip_n.msky130_fd_pr__nfet_01v8_lvt": 2e-9,
        "onoise.m.xg.xminput_ip_n.msky130_fd_pr__nfet_01v8_lvt.id": 1.9e-9,
    }
    groups = noise.group_noise(listing, {"source": r"^onoise_rsrc$", "input": r"xminput_"})
    assert groups["source"] == pytest.approx(math.sqrt(3e-18))
    assert groups["input"] == pytest.approx(2e-9)


def test_device_outside_every_group_fails():
    listing = {"onoise_spectrum": 1e-9, "onoise_rstray": 1e-9}
    with pytest.raises(NoiseError, match="0 groups"):
        noise.group_noise(listing, {"source": r"^onoise_rsrc$"})


def test_devices_short_of_spectrum_fail():
    listing = {"onoise_spectrum": 2e-9, "onoise_rsrc": 1e-9}
    with pytest.raises(NoiseError, match="sums to"):
        noise.group_noise(listing, {"source": r"^onoise_rsrc$"})


def test_parameters_are_written_over(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param a=1 b=2\n.param c=3\nR1 a 0 {a}\n.end\n")
    run = noise.write_deck(deck, tmp_path, deck, deck, {"a": 5, "b": 6}, {"temperature_c": 27, "vdd": 1.8})
    text = run.read_text()
    assert ".param a=5 b=6" in text and ".param c=3" in text
    assert text.splitlines()[0] == "title"
    with pytest.raises(NoiseError, match="no .param"):
        noise.write_deck(deck, tmp_path, deck, deck, {"d": 1}, {"temperature_c": 27, "vdd": 1.8})
    with pytest.raises(NoiseError, match="every parameter"):
        noise.write_deck(deck, tmp_path, deck, deck, {"a": 1}, {"temperature_c": 27, "vdd": 1.8})


# decks at tt

def test_kit_poly_resistor_is_noisy(kit, tmp_path):
    print("noise test: kit poly resistor in .noise at tt")
    header, netlist = kit
    figures = noise.run_poly(tmp_path, header, netlist, {"temperature_c": 27, "vdd": 1.8})
    assert figures["poly_noise_ratio"] == pytest.approx(1.0, abs=0.05)
    assert figures["expected_noise_nv"] == pytest.approx(6.38, rel=0.05)


def test_estimate_at_tt(kit, tmp_path):
    print("noise test: whole estimate at tt")
    header, netlist = kit
    inputs = json.loads((CASES / "noise_tt.json").read_text())
    result = noise.estimate(inputs, tmp_path, header, netlist)
    assert result.source_nv == pytest.approx(0.4552e-9, rel=1e-3)
    assert result.checks["frontend_source_pin_nv"] == pytest.approx(0.455, rel=0.1)
    assert result.checks["frontend_s11_db"] < -15
    for name in ("coils", "npath_switches", "folding", "gmc_input", "npath_node_ktc", "stage5_ktc"):
        assert result.terms_nv[name] > 0
    assert result.gmc_input > 0
    assert all(math.isfinite(value) for value in result.terms_nv.values())
    assert math.isfinite(result.nf_db)
