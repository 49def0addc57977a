import math
import re

import pytest

from bhiko import bench, loop_check, spec, spice

import probe_loops
from probe_loops import SECOND_POLES, hand_margin

BOLTZMANN = 1.380649e-23
CORNERS = spec.corners(spec.CONFIG)


def deck_text(netlists, name):
    return (netlists / "benches" / f"rld_integrator_{name}_tb.spice").read_text()


# the loop bench's Tian probe on a loop with a known answer, named as the bench names its nets

def probe_margin(netlists, loop, dominant="1n", second="159p"):
    return probe_loops.probe_margin(deck_text(netlists, "loop"), "rld", "rlde", loop, dominant, second)


@pytest.mark.parametrize("second", SECOND_POLES)
def test_loop_probe_gives_the_margin_of_negative_feedback(netlists, second):
    printed, measured = probe_margin(netlists, "negative", second=second)
    assert measured["zout"] == pytest.approx(1.0, rel=0.01)
    assert spice.values(printed, ["pm_deg"])["pm_deg"] == pytest.approx(hand_margin(SECOND_POLES[second]), abs=0.05)


@pytest.mark.parametrize("second", SECOND_POLES)
def test_loop_probe_fails_a_loop_of_the_wrong_sense(netlists, second):
    printed, measured = probe_margin(netlists, "positive", second=second)
    assert measured["zout"] == pytest.approx(-1.0, rel=0.01)
    margin = spice.values(printed, ["pm_deg"])["pm_deg"]
    assert margin < spec.limit("phase_margin")
    assert margin == pytest.approx(hand_margin(SECOND_POLES[second]) - 180, abs=0.05)


@pytest.mark.parametrize("loop", ["negative", "positive"])
def test_loop_probe_gives_no_margin_when_the_sense_is_undecided(netlists, loop):
    printed, _ = probe_margin(netlists, loop, dominant="10u", second="159u")
    assert "no pm_deg" in printed
    with pytest.raises(spice.SpiceError, match="pm_deg 0 times"):
        spice.values(printed, ["pm_deg"])


def test_loop_probe_reads_the_gain_at_50_hz(netlists):
    printed, _ = probe_margin(netlists, "negative")
    # 1000 over the dominant pole at 159 Hz, read at 50 Hz
    assert spice.values(printed, ["gain_50hz"])["gain_50hz"] == pytest.approx(1e3 / math.hypot(1, 50 / 159.15), rel=2e-3)


# the VREF source's own noise: a resistor's open-circuit noise through BOWN, scaled to its value at 27 C

@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_vref_own_noise_is_half_a_microvolt_at_any_temperature(netlists, corner):
    text = deck_text(netlists, "noise")
    resistor = re.search(r"^ROWN own 0 (\S+)k m=1$", text, re.MULTILINE)
    source = re.search(r"^BOWN refv refs .*$", text, re.MULTILINE)
    deck = (f"* VREF's own noise at {corner}\n.temp {CORNERS[corner].temp}\nvin x 0 dc 0 ac 1\n"
            f"rx x own 1e12 noisy=0\n{resistor.group(0)}\n{source.group(0)}\nvs refs 0 0\nrl refv 0 1meg noisy=0\n"
            ".control\nset num_threads=1\nnoise v(refv) vin lin 200 0.5 100\n"
            "setplot noise2\nlet own_uvrms = onoise_total * 1e6\nprint own_uvrms\n.endc\n.end\n")
    measured = spice.values(spice.run(deck), ["own_uvrms"])["own_uvrms"]
    hand = math.sqrt(4 * BOLTZMANN * 300.15 * float(resistor.group(1)) * 1e3 * 99.5) * 1e6
    assert hand == pytest.approx(0.5, rel=1e-3)
    assert measured == pytest.approx(hand, rel=2e-3)


# the saturated body current against VDD over Ro, less the output's distance from its rail

def test_sat_bench_against_vdd_over_ro(netlists):
    corner = CORNERS["fast_cold"]
    measured = bench.run(netlists / "benches" / "rld_integrator_sat_tb.spice", corner,
                         ("low_out_v", "high_out_v", "low_ua", "high_ua", "body_current_ua"), "sat bench")
    ro = loop_check.sizing_passives("fast_cold").ro
    assert measured["low_ua"] == pytest.approx((corner.vdd - measured["low_out_v"]) / ro * 1e6, rel=5e-3)
    assert measured["high_ua"] == pytest.approx(measured["high_out_v"] / ro * 1e6, rel=5e-3)
    assert measured["body_current_ua"] == max(measured["low_ua"], measured["high_ua"])


# the CMRR residual against the body voltage times the lead's imbalance over the front-end's 200 MOhm

def test_cmrr_residual_against_the_lead_imbalance(netlists):
    text = deck_text(netlists, "cmrr")
    first = text.index("alter @vmains")
    text = text[:first] + text[text.index(".endc", first):]
    text = text.replace("tran 100u 0.2 0 100u", "tran 100u 0.06 0 100u").replace("from=0.1 to=0.2", "from=0.02 to=0.06")
    path = netlists / "cmrr_short.spice"
    path.write_text(text)
    measured = bench.run(path, CORNERS["tt"], ("residual_mvpp", "body_mvpp", "sink_peak_ua"), "cmrr bench")
    omega = 2 * math.pi * 50
    lead = 1 / (1 / 51e3 + 1j * omega * 47e-9)
    hand = measured["body_mvpp"] * abs(lead / (200e6 + lead))
    assert measured["residual_mvpp"] == pytest.approx(hand, rel=0.05)
    # 10 Vrms through 200 pF at 50 Hz, as a peak
    assert measured["sink_peak_ua"] == pytest.approx(10 * math.sqrt(2) * omega * 200e-12 * 1e6, rel=0.02)
