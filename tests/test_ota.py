import re
from dataclasses import replace

import numpy as np
import pytest

from bhiko import bench, ota, spec, spice

import probe_loops
from probe_loops import SECOND_POLES, hand_margin

CORNERS = spec.corners()
DEVICE = {"gm": 2e-6, "gmb": 0.4e-6, "gds": 20e-9, "ids": 100e-9}


@pytest.fixture(scope="session")
def slow_hot(netlists):
    corner = CORNERS[ota.HAND_CORNER]
    return (ota.hand_at(corner, netlists / "spice" / "rld_ota.spice"),
            bench.run_ota(corner, netlists / "benches" / "rld_ota_tb.spice"))


def printout(skip=None, value="1.0e-06", twice=None):
    """An op printout of every probe the hand calculation needs."""
    lines = []
    paths = [path for _, paths in ota.STACKS.values() for path in paths] + [p for _, p in ota.BRANCHES.values()]
    for path in paths:
        for name in ota.PARAMETERS:
            if (path, name) == skip:
                continue
            lines.append(f"@n.xdut.{path}.nsg13_lv_nmos[{name}] = {value}")
            if (path, name) == twice:
                lines.append(f"@n.xdut.{path}.nsg13_lv_nmos[{name}] = {value}")
    return "\n".join(lines) + "\n"


# the hand calculation against the bench at slow_hot

def test_hand_gain_within_2_db(slow_hot):
    by_hand, measured = slow_hot
    assert by_hand.dc_gain_db == pytest.approx(measured["dc_gain_db"], abs=2.0)


def test_hand_gbw_within_5_percent(slow_hot):
    by_hand, measured = slow_hot
    assert by_hand.gbw_khz == pytest.approx(measured["gbw_khz"], rel=0.05)


def test_hand_quiescent_current_within_20_percent(slow_hot):
    by_hand, measured = slow_hot
    assert by_hand.iq_ua == pytest.approx(measured["iq_ua"], rel=0.20)


def test_bench_prints_every_figure(slow_hot):
    _, measured = slow_hot
    assert set(measured) == set(bench.OTA_FIGURES)
    assert measured["supply_ua"] > measured["iq_ua"] > 0


def test_copy_of_mpout_reads_its_current(netlists, tmp_path):
    """The bench reads the output stage through a copy of MPOUT, because extraction renames the devices.

    On the schematic the copy must agree with the device itself, at the corner of the least headroom.
    """
    text = (netlists / "benches" / "rld_ota_tb.spice").read_text()
    head, control = text.split("\nop\n", 1)
    control = control.split("alter vprobe ac = 1", 1)[1].split(".endc", 1)[1]
    deck = tmp_path / "copy.spice"
    deck.write_text(head + "\nop\nlet iq_ua = i(vrepd) * 1e6\n"
                    "let iq_device_ua = @n.xdut.xmpout.nsg13_lv_pmos[ids] * 1e6\nprint iq_ua iq_device_ua\n.endc"
                    + control)
    measured = bench.run(deck, CORNERS["slow_cold"], ("iq_ua", "iq_device_ua"), "copy bench")
    assert measured["iq_device_ua"] > 0.1
    assert measured["iq_ua"] == pytest.approx(measured["iq_device_ua"], rel=0.002)


def test_netlist_swap_keeps_the_bench_and_takes_the_new_subcircuit(netlists):
    text = (netlists / "benches" / "rld_ota_tb.spice").read_text()
    swapped = bench.with_netlist(text, ".subckt rld_ota INP INN OUT IBIAS VDD VSS\n.ends\n")
    assert swapped.startswith(text.split(bench.SUBCIRCUITS)[0])
    assert "rld_ota_pair_unit" not in swapped and swapped.rstrip().endswith(".end")


def test_netlist_swap_refuses_a_deck_without_the_subcircuits():
    with pytest.raises(bench.BenchError, match="no subcircuits of rld_ota"):
        bench.with_netlist("* bench\nV1 a 0 1\n.end\n", ".subckt rld_ota A\n.ends\n")


def test_netlist_swap_refuses_a_netlist_without_rld_ota(netlists):
    text = (netlists / "benches" / "rld_ota_tb.spice").read_text()
    with pytest.raises(bench.BenchError, match="no subcircuit rld_ota"):
        bench.with_netlist(text, ".subckt nokit_ota A\n.ends\n")


# tolerances, just inside and just past

def hand_with(**figures):
    base = dict(corner="slow_hot", first_gain=100.0, second_gain=100.0, dc_gain_db=80.0, gbw_khz=200.0,
                zero_khz=300.0, iq_ua=0.4)
    base.update(figures)
    return ota.Hand(**base)


BENCH = {"dc_gain_db": 80.0, "gbw_khz": 200.0, "iq_ua": 0.4}


@pytest.mark.parametrize("figure, inside, past", [
    ("dc_gain_db", 81.99, 82.01), ("dc_gain_db", 78.01, 77.99),
    ("gbw_khz", 209.9, 210.1), ("gbw_khz", 190.1, 189.9),
    ("iq_ua", 0.4799, 0.4801), ("iq_ua", 0.3201, 0.3199),
])
def test_tolerance_edges(figure, inside, past):
    def verdict(value):
        checks = {check.figure: check for check in ota.compare(hand_with(**{figure: value}), BENCH)}
        return checks[figure].passed
    assert verdict(inside)
    assert not verdict(past)


def test_compare_needs_every_bench_figure():
    with pytest.raises(ota.OtaError, match="gbw_khz"):
        ota.compare(hand_with(), {"dc_gain_db": 80.0, "iq_ua": 0.4})


def test_compare_refuses_a_bench_figure_that_cannot_scale():
    with pytest.raises(ota.OtaError, match="cannot scale"):
        ota.compare(hand_with(), dict(BENCH, iq_ua=0.0))


# the zero's lift of the crossing

def test_crossing_by_hand():
    # |A| = 1 where (f / gbw)^2 = 1 + (f / zero)^2
    lifted = ota.crossing(173.3e3, 305e3)
    assert (lifted / 173.3e3) ** 2 == pytest.approx(1 + (lifted / 305e3) ** 2, rel=1e-12)
    assert lifted == pytest.approx(210.7e3, rel=1e-3)


def test_crossing_without_a_zero_is_the_gbw():
    assert ota.crossing(200e3, float("inf")) == 200e3


def test_zero_below_the_gbw_fails():
    with pytest.raises(ota.OtaError, match="below"):
        ota.crossing(305e3, 304e3)


def test_netlist_without_rz_fails(netlists):
    text = (netlists / "spice" / "rld_ota.spice").read_text()
    with pytest.raises(ota.OtaError, match="Rz"):
        ota.sizes(re.sub(r"^XR\[\d+\] .*$", "", text, flags=re.MULTILINE))


def test_netlist_with_unequal_rz_segments_fails(netlists):
    text = (netlists / "spice" / "rld_ota.spice").read_text()
    with pytest.raises(ota.OtaError, match="Rz"):
        ota.sizes(re.sub(r"^(XR\[0\] .* w=1e-6) l=20e-6", r"\1 l=21e-6", text, count=1, flags=re.MULTILINE))


# the op printout

def test_printout_reads():
    found = ota.read_op(printout())
    assert found["xmpout"]["gm"] == 1e-6


def test_printout_missing_a_value_fails():
    with pytest.raises(ota.OtaError, match="gds of xpairb_0.xm1"):
        ota.read_op(printout(skip=("xpairb_0.xm1", "gds")))


def test_printout_garbled_value_fails():
    with pytest.raises(ota.OtaError, match="not a number"):
        ota.read_op(printout(value="1.0e-06x"))


def test_printout_twice_fails():
    with pytest.raises(ota.OtaError, match="twice"):
        ota.read_op(printout(twice=("xmnc", "ids")))


def test_empty_printout_fails():
    with pytest.raises(ota.OtaError, match="lacks"):
        ota.read_op("")


# worst corners in the report, in both orders

@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_report_names_the_worst_corners_in_either_order(order):
    figures = {"tt": dict.fromkeys(bench.OTA_FIGURES, 1.0) | {"dc_gain_db": 85.0, "vn_uvrms": 1.22},
               "slow_hot": dict.fromkeys(bench.OTA_FIGURES, 1.0) | {"dc_gain_db": 80.9, "vn_uvrms": 1.45}}
    text = ota.report({name: figures[name] for name in order}, {}, [])
    assert "least DC gain is 80.90 dB at slow_hot" in text
    assert "most noise 1.450 uVrms at slow_hot" in text


# stacks

def test_single_device_is_itself():
    assert ota.stack([DEVICE]) == pytest.approx((DEVICE["gm"], DEVICE["gds"]))


def test_two_equal_devices_by_hand():
    gm, gmb, gds = DEVICE["gm"], DEVICE["gmb"], DEVICE["gds"]
    transconductance, conductance = ota.stack([DEVICE, DEVICE])
    # the top device holds the inner node: Gds = gds^2 / (gm + gmb + 2 gds), and the inner node stays put for gm
    assert conductance == pytest.approx(gds ** 2 / (gm + gmb + 2 * gds), rel=1e-9)
    assert transconductance == pytest.approx(gm, rel=1e-9)


def test_two_unequal_devices_by_hand():
    bottom, top = DEVICE, dict(DEVICE, gm=3e-6)
    transconductance, _ = ota.stack([bottom, top])
    inner = (top["gm"] - bottom["gm"]) / (top["gm"] + top["gmb"] + top["gds"] + bottom["gds"])
    assert transconductance == pytest.approx(bottom["gm"] + bottom["gds"] * inner, rel=1e-9)


def test_empty_stack_fails():
    with pytest.raises(ota.OtaError):
        ota.stack([])


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="make netlists"):
        ota.hand_at(CORNERS["tt"], tmp_path / "rld_ota.spice")


def test_netlist_without_output_stage_fails(netlists):
    text = (netlists / "spice" / "rld_ota.spice").read_text()
    with pytest.raises(ota.OtaError, match="XMPOUT"):
        ota.sizes(re.sub(r"^XMPOUT .*$", "", text, flags=re.MULTILINE))


def test_unknown_process_fails():
    with pytest.raises(bench.BenchError, match="process"):
        bench.header(replace(CORNERS["tt"], process="xx"))


def test_bench_missing_a_figure_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* a bench that prints too little\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\necho \"dc_gain_db = 80\"\n"
                    ".endc\n.end\n")
    with pytest.raises(bench.BenchError, match="supply_ua"):
        bench.run_ota(CORNERS["tt"], deck)


def test_bench_that_cannot_run_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* a bench with a broken element\nq1 a b\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises((bench.BenchError, spice.SpiceError)):
        bench.run_ota(CORNERS["tt"], deck)


def test_committed_tables_hold_this_bench_at_slow_hot(slow_hot):
    _, measured = slow_hot
    table = (ota.ROOT / "doc" / "ota_tables.rst").read_text()
    found = re.search(r"^   \* - slow_hot\n((?:     - \S+\n){%d})" % len(bench.OTA_FIGURES), table, re.MULTILINE)
    assert found, "doc/ota_tables.rst has no slow_hot row: run make ota"
    committed = [float(line.split("- ")[1]) for line in found.group(1).splitlines()]
    for name, value in zip(bench.OTA_FIGURES, committed):
        assert value == pytest.approx(measured[name], rel=5e-4), f"{name} changed: run make ota"


# the follower's phase margin: the bench's Tian probe on a loop with a known answer

def probe_margin(netlists, loop, dominant="1n", second="159p"):
    text = (netlists / "benches" / "rld_ota_tb.spice").read_text()
    return probe_loops.probe_margin(text, "fout", "fb", loop, dominant, second)


@pytest.mark.parametrize("second", SECOND_POLES)
def test_follower_probe_gives_the_margin_of_negative_feedback(netlists, second):
    printed, measured = probe_margin(netlists, "negative", second=second)
    assert measured["zout"] == pytest.approx(1.0, rel=0.01)
    margin = spice.values(printed, ["pm_deg"])["pm_deg"]
    assert margin == pytest.approx(hand_margin(SECOND_POLES[second]), abs=0.05)


@pytest.mark.parametrize("second", SECOND_POLES)
def test_follower_probe_fails_a_loop_of_the_wrong_sense(netlists, second):
    printed, measured = probe_margin(netlists, "positive", second=second)
    assert measured["zout"] == pytest.approx(-1.0, rel=0.01)
    margin = spice.values(printed, ["pm_deg"])["pm_deg"]
    assert margin < spec.limit("ota_follower_phase_margin")
    assert margin == pytest.approx(hand_margin(SECOND_POLES[second]) - 180, abs=0.05)


# Poles at 16 mHz and 1 Hz have lagged 134 degrees by the sweep's first point. Rounded to 180 there, the
# wrong sense read +194.5 degrees.
@pytest.mark.parametrize("loop", ["negative", "positive"])
def test_follower_probe_gives_no_margin_when_the_sense_is_undecided(netlists, loop):
    printed, _ = probe_margin(netlists, loop, dominant="10u", second="159u")
    assert "no pm_deg" in printed
    with pytest.raises(spice.SpiceError, match="pm_deg 0 times"):
        spice.values(printed, ["pm_deg"])
