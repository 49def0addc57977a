import math

import pytest

from bhiko import bench, loop_check, spec, spice
from bhiko.sizing import rld

CORNERS = spec.corners(spec.CONFIG)
FIGURES = ("body_error_mv", "settle_ms")
BAND = 0.02
RAMP = 10e-6


def deck_text(netlists):
    return (netlists / "benches" / "rld_integrator_powerup_tb.spice").read_text()


def replaced(text, old, new):
    assert text.count(old) == 1, f"the power-up bench no longer holds {old!r} exactly once"
    return text.replace(old, new)


# the settle time by hand

def hand_settle(name):
    """Seconds from the start of the ramp until the body stays within the band, from the corner's passives.

    The output sits at VDD until the body, charging through Ro, reaches VREF. Cint has then been
    wound up by VDD/2, and the output comes back only as fast as Rin feeds the body's overshoot into
    Cint. From there the loop is linear, with e = body - VREF obeying
    tau_body e'' + (1 + Rz/Rin) e' + e / tau_integrator = 0, e(0) = 0 and e'(0) = windup / tau_body.
    """
    corner = CORNERS[name]
    passives = loop_check.sizing_passives(name)
    vref = corner.vdd / 2
    tau_body = passives.ro * rld.BODY
    tau_integrator = passives.rin * passives.cint
    release = RAMP + tau_body * math.log(corner.vdd / (corner.vdd - vref))

    windup = corner.vdd - vref
    decay = (1 + passives.rz / passives.rin) / (2 * tau_body)
    ring = math.sqrt(1 / (tau_body * tau_integrator) - decay ** 2)
    amplitude = windup / (tau_body * ring)

    def error(t):
        return amplitude * math.exp(-decay * t) * math.sin(ring * t)

    # the last lobe that reaches the band, then its falling edge
    first_peak = math.atan2(ring, decay) / ring
    lobe = 0
    while abs(error(first_peak + (lobe + 1) * math.pi / ring)) >= BAND:
        lobe += 1
    low, high = first_peak + lobe * math.pi / ring, (lobe + 1) * math.pi / ring
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(error(middle)) >= BAND else (low, middle)
    return release + low


# The model leaves out the output's lag behind the ramp, its swing short of VDD and the OTA's own
# poles, each worth a few percent of the settle time. A lobe more or less in the band moves it by
# half a ring period, about 100 us, which the tolerance must catch.

def test_powerup_settles_as_the_hand_estimate(netlists):
    text = deck_text(netlists)
    # a millisecond holds the settling with room, at a fifth of the bench's time
    text = replaced(text, "tran 0.1u 5m 0 0.1u uic", "tran 0.1u 1m 0 0.1u uic")
    text = replaced(text, "from=4m to=5m", "from=0.8m to=1m")
    text = replaced(text, "at=5m", "at=1m")
    path = netlists / "powerup_short.spice"
    path.write_text(text)
    measured = bench.run(path, CORNERS["slow_cold"], FIGURES, "powerup bench")
    assert measured["settle_ms"] * 1e-3 == pytest.approx(hand_settle("slow_cold"), rel=0.15)


# the bench's measures on a body drawn as VREF plus a piecewise-linear error

def measures(netlists, points, body="body", stop="5m"):
    text = deck_text(netlists)
    control = text[text.index(".options klu"):text.index(".endc") + len(".endc")]
    control = replaced(control, "tran 0.1u 5m ", f"tran 0.1u {stop} ")
    pwl = " ".join(f"{t:g} {volts:g}" for t, volts in points)
    deck = f"* the power-up measures on a drawn body\nVREF ref 0 0.6\nVERROR {body} ref pwl({pwl})\n{control}\n.end\n"
    return spice.run(deck)


def test_settle_is_the_last_crossing_of_the_upper_edge(netlists):
    printed = measures(netlists, [(0, 0), (50e-6, 0.2), (150e-6, 0)])
    assert spice.values(printed, ["settle_ms"])["settle_ms"] == pytest.approx(0.14, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_takes_the_later_edge(netlists, sign):
    points = [(0, 0), (50e-6, 0.2 * sign), (100e-6, 0), (200e-6, -0.05 * sign), (300e-6, 0)]
    printed = measures(netlists, points)
    assert spice.values(printed, ["settle_ms"])["settle_ms"] == pytest.approx(0.26, rel=1e-3)


def test_body_inside_the_band_throughout_has_settled_at_0(netlists):
    printed = measures(netlists, [(0, 0), (50e-6, 0.019), (100e-6, -0.019), (200e-6, 0)])
    assert spice.values(printed, ["settle_ms"])["settle_ms"] == 0


def test_body_just_inside_the_band_at_the_end_settles(netlists):
    printed = measures(netlists, [(0, 0), (50e-6, 0.2), (1e-3, 0.0195), (5e-3, 0.0195)])
    # the last crossing of 20 mV on the slope from 0.2 V at 50 us to 19.5 mV at 1 ms
    crossing = 50e-6 + (1e-3 - 50e-6) * (0.2 - BAND) / (0.2 - 0.0195)
    assert spice.values(printed, ["settle_ms"])["settle_ms"] == pytest.approx(crossing * 1e3, rel=1e-3)


def test_body_just_outside_the_band_at_the_end_has_no_settle_time(netlists):
    printed = measures(netlists, [(0, 0), (50e-6, 0.2), (1e-3, 0.0205), (5e-3, 0.0205)])
    assert "no settle_ms" in printed
    with pytest.raises(spice.SpiceError, match="settle_ms 0 times"):
        spice.values(printed, ["settle_ms"])


def test_body_error_is_read_over_the_last_millisecond(netlists):
    points = [(0, 0), (3.8e-3, 0), (3.9e-3, 0.005), (3.99e-3, 0), (4.4e-3, 0), (4.5e-3, -0.0007), (4.6e-3, 0)]
    printed = measures(netlists, points)
    assert spice.values(printed, ["body_error_mv"])["body_error_mv"] == pytest.approx(0.7, rel=1e-3)


def test_missing_body_fails_the_run(netlists):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        measures(netlists, [(0, 0), (50e-6, 0.2), (150e-6, 0)], body="skin")


def test_run_stopped_short_of_5_ms_fails(netlists):
    with pytest.raises(spice.SpiceError, match="error_end"):
        measures(netlists, [(0, 0), (50e-6, 0.2), (150e-6, 0)], stop="3m")
