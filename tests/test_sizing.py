import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from bhiko import models, spec, spice
from bhiko.devices.cmim import cmim
from bhiko.sizing import lcapy_loop, noise, report, rld, study
from bhiko.sizing.loop import Crossing, Loop, LoopError, Ota, crossings, least_margin, margins
from bhiko.spec import ROOT, SpecError
from bhiko.tech import KitError

TABLE = ROOT / "blocks" / "rld_integrator" / "sizing.toml"
TABLES = ROOT / "doc" / "sizing_tables.rst"


@pytest.fixture(scope="module")
def result(netlists):
    return study.run(deck=netlists / "benches" / "rld_ota_tb.spice")


# the reference's loop, ideal integrator at 5 kHz

@pytest.mark.parametrize("ro, cbody, want", study.REFERENCE)
def test_reference_phase_margins(ro, cbody, want):
    assert margins(study.reference_loop(ro, cbody)).pm_deg == pytest.approx(want, abs=0.5)


def test_crossover_against_the_closed_form():
    # an integrator at fc and one pole at fp cross where f^2 (1 + f^2 / fp^2) = fc^2
    loop = Loop(rin=1e6, cint=1 / (2 * math.pi * 5e3 * 1e6), rz=0, ro=150e3, cbody=200e-12)
    fp = 1 / (2 * math.pi * 150e3 * 200e-12)
    square = (-fp ** 2 + math.sqrt(fp ** 4 + 4 * 5e3 ** 2 * fp ** 2)) / 2
    found = margins(loop)
    assert found.crossover_hz == pytest.approx(math.sqrt(square), rel=1e-4)
    assert found.pm_deg == pytest.approx(90 - math.degrees(math.atan(math.sqrt(square) / fp)), abs=1e-3)


def test_gain_at_50hz_against_the_integrator_by_hand():
    loop = Loop(rin=435e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12, source_ohms=6e3)
    hand = 1 / (2 * math.pi * 50 * (435e3 + 6e3) * 50e-12)
    assert margins(loop).gain_50hz == pytest.approx(hand, rel=0.005)


# findings 1 and 5, and the halved-Cint fault

def test_loop_model_takes_the_measured_ota(result):
    figures = result.sizing.ota_figures["slow_hot"]
    gbw = figures["gbw_khz"] * 1e3
    assert result.sizing.otas["slow_hot"] == Ota(figures["dc_gain_db"], gbw, gbw * math.tan(math.radians(60)),
                                                 figures["rout_kohm"] * 1e3)
    assert result.sizing.figures["slow_hot"].gain_50hz >= 103


def test_measured_ota_is_no_better_than_its_rows_allow(result):
    for figures in result.sizing.ota_figures.values():
        assert figures["dc_gain_db"] >= 70 and figures["gbw_khz"] >= 150


def test_halved_cint_fails_the_phase_margin_at_every_corner(result):
    for row in result.sizing.figures.values():
        assert row.pm_halved_deg < 45


def test_ro_is_150k_at_the_typical_corner_in_ngspice(result):
    assert result.sizing.typical_spice["ro"] == pytest.approx(150e3, abs=50)
    assert result.sizing.ro.w_nm >= 1000


def test_ro_at_res_bcs_and_cold_keeps_the_body_current(result):
    fast_cold = result.sizing.corners["fast_cold"]
    assert (fast_cold.res, fast_cold.temp, fast_cold.vdd) == ("bcs", -40.0, 1.32)
    current = 1.32 / rld.spice_ohms(result.sizing.ro, "bcs", -40) * 1e6
    assert current == pytest.approx(result.sizing.figures["fast_cold"].body_current_ua, rel=1e-6)
    assert study.ceiling_check("sat", {"fast_cold": current}, 10).passed


def test_ro_just_past_10ua_at_1v32_fails(result):
    ro = result.sizing.ro
    # the same segments, each 5 nm shorter in steps until the current passes 10 uA
    for steps in range(1, 400):
        short = rld.String(ro.w_nm, ro.l_nm - 5 * steps, ro.segments)
        if 1.32 / short.ohms("bcs", -40) * 1e6 > 10:
            break
    current = 1.32 / rld.spice_ohms(short, "bcs", -40) * 1e6
    assert 10 < current < 10.01
    assert not study.ceiling_check("sat", {"fast_cold": current}, 10).passed


def test_ro_from_sheet_resistance_alone_fails():
    # design review, finding 5: 0.5 um wide, 150 kOhm of 260 Ohm squares
    squares = 150e3 / models.passives().rsh["typ"]
    string = rld.String(500, 5 * round(squares * 500 / 5), 1)
    current = 1.32 / rld.spice_ohms(string, "bcs", -40) * 1e6
    assert current > 10
    assert not study.ceiling_check("sat", {"fast_cold": current}, 10).passed


def test_cint_at_slow_hot_agrees_with_ngspice(result):
    side = result.sizing.cint_side_um
    # 100 nA for 10 us charges 3.4 pF to about 0.3 V
    unit = spice.farads(cmim(side, side), 100e-9, "wcs", 85)
    assert rld.cint_at(side, result.sizing.corners["slow_hot"]) == pytest.approx(16 * unit, rel=0.005)


# finding 2: each device's share of the first stage against the device alone

def test_noise_rows_add_in_power(result):
    budget = result.budget
    block = budget.ota_uvrms ** 2 + budget.rin_uvrms ** 2 + budget.ro_body_uvrms ** 2
    assert budget.ota_uvrms == result.sizing.ota_figures["slow_hot"]["vn_uvrms"]
    assert budget.total_uvrms == pytest.approx(math.sqrt(block))
    assert budget.total_output_uvrms == pytest.approx(math.sqrt(block - budget.ro_body_uvrms ** 2
                                                                + budget.ro_output_uvrms ** 2))
    assert budget.vref_source_uvrms == pytest.approx(0.443, abs=0.002)
    assert budget.total_vref_uvrms == pytest.approx(math.sqrt(block + 0.443 ** 2 + 0.5 ** 2), abs=0.002)
    first = budget.cell.total_uvrms ** 2 + budget.rin_uvrms ** 2 + budget.ro_body_uvrms ** 2
    assert budget.second_allowed_uvrms == pytest.approx(math.sqrt(4 - first - 0.443 ** 2 - 0.5 ** 2), abs=0.002)
    assert budget.second_uvrms == pytest.approx(math.sqrt(budget.ota_uvrms ** 2 - budget.cell.total_uvrms ** 2))


def test_noise_terms_agree_with_single_device_runs(result):
    budget = result.budget
    assert budget.corner == "slow_hot"
    for name in noise.FIRST_STAGE:
        assert budget.cell.terms_uvrms[name] == pytest.approx(budget.single[name], rel=0.10)
    shares = math.sqrt(sum(value ** 2 for value in budget.cell.terms_uvrms.values()))
    assert shares == pytest.approx(budget.cell.total_uvrms, rel=0.01)


# finding 16: Ro read at the body and at the OTA's output

def test_ro_noise_at_the_output_is_4ktr(result):
    budget = result.budget
    assert budget.ro_ohms == result.sizing.figures["slow_hot"].values.ro
    hand = math.sqrt(4 * 1.380649e-23 * (85 + 273.15) * budget.ro_ohms * 99.5) * 1e6
    assert budget.ro_output_uvrms == pytest.approx(hand, rel=1e-9)
    assert budget.ro_output_uvrms == pytest.approx(0.57, abs=0.01)


def test_ro_noise_at_the_body_is_divided_by_the_integrator(result):
    budget = result.budget
    values = result.sizing.figures["slow_hot"].values
    # 4kTR (2 pi Rin Cint)^2 (f2^3 - f1^3) / 3, by hand
    hand = math.sqrt(4 * 1.380649e-23 * 358.15 * values.ro * (2 * math.pi * values.rin * values.cint) ** 2
                     * (100 ** 3 - 0.5 ** 3) / 3) * 1e6
    assert budget.ro_body_uvrms == pytest.approx(hand, rel=0.10)
    assert budget.ro_body_uvrms < budget.ro_output_uvrms / 50


def test_ro_terms_of_an_ideal_integrator_by_hand():
    loop = Loop(rin=400e3, cint=50e-12, rz=0.0, ro=150e3, cbody=200e-12)
    body, output = noise.ro_terms(loop, 27.0)
    density = 4 * 1.380649e-23 * 300.15 * 150e3
    assert output == pytest.approx(math.sqrt(density * 99.5) * 1e6, rel=1e-9)
    # f2^3 - f1^3 over 3, and a factor 2 in Rin Cint would show as 4 times the power
    hand = math.sqrt(density * (2 * math.pi * 400e3 * 50e-12) ** 2 * (100 ** 3 - 0.5 ** 3) / 3) * 1e6
    assert body == pytest.approx(hand, rel=1e-3)


def test_rin_noise_against_4ktr(result):
    budget = result.budget
    kelvin = 85 + 273.15
    hand = math.sqrt(4 * 1.380649e-23 * kelvin * budget.rin_ohms * 99.5) * 1e6
    assert budget.rin_uvrms == pytest.approx(hand, rel=0.02)


def test_device_terms_need_every_instance():
    printed = "inoise_total_n.xn1.xm1.nsg13_lv_nmos = 1e-6\n"
    with pytest.raises(noise.NoiseError, match="xn2"):
        noise.device_terms(printed, ["xn1", "xn2"])


def test_device_terms_refuse_a_garbled_value():
    printed = "inoise_total_n.xn1.xm1.nsg13_lv_nmos = 1e-6x\n"
    with pytest.raises(noise.NoiseError, match="1e-6x"):
        noise.device_terms(printed, ["xn1"])


def test_device_terms_add_in_power():
    printed = ("inoise_total_n.xp1.xm1_1.nsg13_lv_pmos = 3e-7\n"
               "inoise_total_n.xp1.xm1_1.nsg13_lv_pmos_flicker = 2e-7\n"
               "inoise_total_n.xp1.xm1_2.nsg13_lv_pmos = 4e-7\n")
    assert noise.device_terms(printed, ["xp1"])["xp1"] == pytest.approx(5e-7)


# the lcapy model against the numpy model

def test_lcapy_agrees_at_the_typical_corner(result):
    numpy_tt, lcapy_tt = result.numpy_tt, result.lcapy_tt
    assert lcapy_tt.gain_50hz == pytest.approx(numpy_tt.gain_50hz, rel=0.05)
    assert lcapy_tt.pm_deg == pytest.approx(numpy_tt.pm_deg, abs=2)
    assert lcapy_tt.crossover_hz == pytest.approx(numpy_tt.crossover_hz, rel=0.05)


def test_lcapy_agrees_at_slow_hot_with_500pf(result):
    loop = rld.corner_loop(result.sizing.otas["slow_hot"], result.sizing.figures["slow_hot"].values, cbody=500e-12)
    numpy_side, lcapy_side = margins(loop), lcapy_loop.figures(loop)
    assert lcapy_side.pm_deg == pytest.approx(numpy_side.pm_deg, abs=0.01)
    assert lcapy_side.crossover_hz == pytest.approx(numpy_side.crossover_hz, rel=1e-4)


@pytest.mark.parametrize("found", [[1e3, 1e4], [1e4, 1e3]])
def test_lcapy_least_margin_in_either_order(found):
    solved = lcapy_loop.Solved(1e6 + 0j, [], [-10.0, -2e4, -2e5])
    pm, hz = lcapy_loop.least_margin(solved, found)
    assert hz == 1e4
    assert pm < 180 + math.degrees(solved.phase(1e3))


def test_lcapy_without_a_crossover_fails():
    with pytest.raises(lcapy_loop.LcapyError, match="never crosses"):
        lcapy_loop.least_margin(lcapy_loop.Solved(1 + 0j, [], [-1.0]), [])


def test_lcapy_needs_the_ota():
    loop = Loop(rin=435e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12)
    with pytest.raises(lcapy_loop.LcapyError, match="OTA"):
        lcapy_loop.figures(loop)


# worst corner and least margin, unequal values in both orders

@pytest.mark.parametrize("values", [{"tt": 1.0, "slow_hot": 2.0}, {"slow_hot": 2.0, "tt": 1.0}])
def test_worst_picks_in_either_order(values):
    assert spec.worst(values, "least") == ("tt", 1.0)
    assert spec.worst(values, "greatest") == ("slow_hot", 2.0)


def test_worst_refuses_nothing_and_a_wrong_sense():
    with pytest.raises(SpecError):
        spec.worst({}, "least")
    with pytest.raises(SpecError, match="sense"):
        spec.worst({"tt": 1.0}, "lowest")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    found = [Crossing(1e3, 60.0), Crossing(2e3, 40.0)][::order]
    assert least_margin(found) == Crossing(2e3, 40.0)


@pytest.mark.parametrize("order", [1, -1])
def test_floor_and_ceiling_checks_in_either_order(order):
    values = dict(list({"tt": 99.9, "fast_cold": 120.0}.items())[::order])
    floor = study.floor_check("gain", values, 100)
    ceiling = study.ceiling_check("current", values, 100)
    assert not floor.passed and "tt" in floor.text
    assert not ceiling.passed and "fast_cold" in ceiling.text


def test_two_crossings_report_the_lesser_margin():
    # a loop that falls through one, rises again and falls once more
    def gain(f):
        f = np.asarray(f, dtype=float)
        return 3 * (1 + 1j * f / 1e4) ** 2 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e5) ** 3)
    found = crossings(gain)
    assert len(found) == 3
    assert least_margin(found).pm_deg == min(crossing.pm_deg for crossing in found)


# limits of our own checks, just inside and just past

def test_floor_check_limits():
    assert study.floor_check("pm", {"tt": 45.0}, 45).passed
    assert not study.floor_check("pm", {"tt": 44.999}, 45).passed


def test_ceiling_check_limits():
    assert study.ceiling_check("sat", {"tt": 10.0}, 10).passed
    assert not study.ceiling_check("sat", {"tt": 10.001}, 10).passed
    assert not study.ceiling_check("halved", {"tt": 45.0}, 45, strict=True).passed


def test_match_check_limits():
    assert study.match_check("gain", 104.9, 100, relative=0.05).passed
    assert not study.match_check("gain", 105.1, 100, relative=0.05).passed
    assert not study.match_check("gain", 94.9, 100, relative=0.05).passed
    assert study.match_check("pm", 51.9, 50, absolute=2).passed
    assert not study.match_check("pm", 47.9, 50, absolute=2).passed
    with pytest.raises(ValueError):
        study.match_check("pm", 1, 1)


def test_loop_without_a_crossover_fails():
    loop = Loop(rin=1e9, cint=1e-9, rz=0, ro=150e3, cbody=200e-12, ota=Ota(0, 1e3, 1e4))
    with pytest.raises(LoopError, match="not above one"):
        margins(loop)


def test_small_output_resistance_meets_the_ideal_output(result):
    values = result.sizing.figures["fast_cold"].values
    ideal = rld.corner_loop(result.sizing.otas["fast_cold"], values)
    ideal = replace(ideal, ota=Ota(ideal.ota.a0_db, ideal.ota.gbw_hz, ideal.ota.p2_hz, 0.0))
    nearly = replace(ideal, ota=Ota(ideal.ota.a0_db, ideal.ota.gbw_hz, ideal.ota.p2_hz, 1e-3))
    f = np.logspace(0, 6, 61)
    assert np.allclose(nearly.gain(f), ideal.gain(f), rtol=1e-6)
    assert margins(rld.corner_loop(result.sizing.otas["fast_cold"], values)).pm_deg < margins(ideal).pm_deg


def test_negative_output_resistance_is_refused():
    with pytest.raises(LoopError, match="output resistance"):
        Loop(rin=435e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12, ota=Ota(70, 150e3, 260e3, -1))


@pytest.mark.parametrize("change", [dict(rin=0), dict(cint=-1e-12), dict(rz=-1), dict(electrode_ohms=51e3)])
def test_garbled_loop_is_refused(change):
    values = dict(rin=435e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12)
    values.update(change)
    with pytest.raises(LoopError):
        Loop(**values)


# the design window

def test_window_is_bounded_by_both_rows(result):
    window = result.sizing.window
    assert window.low < window.pick < window.high
    assert window.pick == pytest.approx(math.sqrt(window.low * window.high), abs=500)
    rz = 1e3 * round(window.pick / rld.ZERO_OVER_FC / 1e3)
    assert result.sizing.rz.ohms() == pytest.approx(rz, rel=2e-4)


def test_no_window_fails(result):
    sizing = result.sizing
    with pytest.raises(rld.SizingError, match="no window"):
        rld.window(sizing.corners, sizing.otas, sizing.ro, sizing.cint_side_um, 100, 55)


def test_string_sized_to_a_target_comes_close():
    string = rld.string_for(150e3)
    assert string.ohms() == pytest.approx(150e3, rel=1e-3)
    with pytest.raises(rld.SizingError):
        rld.string_for(0)


# inputs: the kit's model files and the sign-off configuration

def test_garbled_model_file_fails(monkeypatch, tmp_path, cases, netlists):
    kit = models.Passives()
    source = models.techmod.kit_root() / "libs.tech" / "ngspice" / "models"
    for name in ("resistors_mod.lib", "capacitors_mod.lib", "cornerCAP.lib"):
        shutil.copy(source / name, tmp_path / name)
    shutil.copy(cases / "cornerRES_garbled.lib", tmp_path / "cornerRES.lib")
    monkeypatch.setattr(models, "_default", None)
    monkeypatch.setattr(models, "Passives", lambda: type(kit)(models=tmp_path))
    with pytest.raises(KitError):
        rld.size(deck=netlists / "benches" / "rld_ota_tb.spice")


def test_missing_model_file_fails(monkeypatch, tmp_path, netlists):
    kit = models.Passives()
    monkeypatch.setattr(models, "_default", None)
    monkeypatch.setattr(models, "Passives", lambda: type(kit)(models=tmp_path))
    with pytest.raises(KitError, match="cannot read"):
        rld.size(deck=netlists / "benches" / "rld_ota_tb.spice")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        spec.corners(tmp_path / "nothing.toml")


def test_garbled_configuration_fails(tmp_path, cases):
    with pytest.raises(SpecError, match="not valid TOML"):
        spec.corners(cases / "signoff_garbled.toml")


def test_corner_with_an_unknown_passive_corner_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "nokit"\n')
    with pytest.raises(SpecError, match="nokit"):
        spec.corners(config)


def test_corners_come_from_the_configuration():
    corners = spec.corners()
    assert set(corners) == {"tt", "slow_hot", "fast_cold", "slow_cold", "slow_hot_res_bcs_cap_bcs",
                            "fast_cold_res_bcs_cap_wcs"}
    assert set(rld.SIZED_CORNERS) < set(corners)
    assert corners["slow_hot"] == spec.Corner("slow_hot", "ss", 1.08, 85.0, "wcs", "wcs")
    assert spec.limit("phase_margin") == 45


# ngspice runs

def test_deck_without_one_thread_is_refused():
    with pytest.raises(spice.SpiceError, match="one thread"):
        spice.run("* no thread count\n.end\n")


def test_deck_with_an_error_fails():
    deck = "* broken\nR1 a 0 nosuchvalue\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck)


@pytest.mark.parametrize("printed, message", [("", "0 times"), ("ohms = 1\nohms = 2\n", "2 times"),
                                              ("ohms = 1.0.0\n", "not a number")])
def test_values_need_one_number(printed, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.values(printed, ["ohms"])


# the committed tables are what the generator writes now

def test_committed_sizing_table_is_current(result):
    assert TABLE.read_text() == report.toml(result)


def test_committed_study_tables_are_current(result):
    assert TABLES.read_text() == report.rst(result)


def test_gating_checks_pass(result):
    failed = [check.name for check in result.checks if check.gates and not check.passed]
    assert not failed


@pytest.mark.parametrize("ota_uvrms", [0.0, -1.4, float("nan")])
def test_noise_budget_refuses_an_ota_without_noise(ota_uvrms):
    corner = spec.corners()["slow_hot"]
    with pytest.raises(noise.NoiseError, match="OTA's noise"):
        noise.budget(corner, rld.String(1000, 20035, 83, True), ota_uvrms, 2.0, 2.0,
                     Loop(rin=433e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12))


# the OTA's run holds its first stage, so it can never be the quieter
@pytest.mark.parametrize("factor, refused", [(0.999, True), (1.001, False)])
def test_noise_budget_refuses_an_ota_quieter_than_its_first_stage(factor, refused):
    corner = spec.corners()["slow_hot"]
    first = noise.first_stage(corner).total_uvrms
    loop = Loop(rin=433e3, cint=50e-12, rz=87e3, ro=150e3, cbody=200e-12)
    rin = rld.String(1000, 20035, 83, True)
    if refused:
        with pytest.raises(noise.NoiseError, match="below its own first stage"):
            noise.budget(corner, rin, first * factor, 2.0, 2.0, loop)
    else:
        budget = noise.budget(corner, rin, first * factor, 2.0, 2.0, loop)
        assert budget.second_uvrms == pytest.approx(first * math.sqrt(factor ** 2 - 1))
