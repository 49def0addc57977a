"""The sizing study of the RLD integrator: sizing, reference check, noise budget and the lcapy comparison."""

import math
from dataclasses import dataclass

from bhiko import bench, spec
from bhiko.sizing import lcapy_loop, noise, rld
from bhiko.sizing.loop import Loop, margins

# Common-Mode Control and Electrode Monitoring, section 12.1, Worked Examples 12.1 and 12.2:
# an ideal integrator crossing at 5 kHz, phase margin by Ro and body capacitance
REFERENCE_FC = 5e3
REFERENCE = ((150e3, 200e-12, 53.0), (150e3, 300e-12, 45.0), (150e3, 100e-12, 67.0),
             (390e3, 200e-12, 35.0), (1e6, 200e-12, 23.0))
REFERENCE_DEG = 0.5

LCAPY_GAIN = 0.05
LCAPY_PM_DEG = 2.0
LCAPY_CROSSOVER = 0.05
NOISE_MATCH = 0.10
RIN_HAND_MATCH = 0.02
NOISE_CORNER = "slow_hot"
RO_HAND_MATCH = 0.10


def reference_loop(ro, cbody):
    rin = 1e6
    return Loop(rin=rin, cint=1 / (2 * math.pi * REFERENCE_FC * rin), rz=0.0, ro=ro, cbody=cbody,
                electrode_ohms=rld.ELECTRODE[0], electrode_farads=rld.ELECTRODE[1])


@dataclass
class Check:
    name: str
    passed: bool
    text: str
    gates: bool = True


@dataclass
class Study:
    sizing: rld.Sizing
    reference: list
    budget: noise.Budget
    numpy_tt: object
    lcapy_tt: object
    checks: list


def run(config=spec.CONFIG, deck=bench.OTA_BENCH):
    sizing = rld.size(config, deck)
    reference = [(ro, cbody, want, margins(reference_loop(ro, cbody)).pm_deg) for ro, cbody, want in REFERENCE]
    noise_loop = rld.corner_loop(sizing.otas[NOISE_CORNER], sizing.figures[NOISE_CORNER].values)
    budget = noise.budget(sizing.corners[NOISE_CORNER], sizing.rin, sizing.ota_figures[NOISE_CORNER]["vn_uvrms"],
                          sizing.limits["input_noise"], sizing.limits["input_noise_vref_source"], noise_loop)
    typical = rld.corner_loop(sizing.otas["tt"], sizing.figures["tt"].values)
    study = Study(sizing, reference, budget, margins(typical), lcapy_loop.figures(typical), [])
    study.checks = checks(study)
    return study


def floor_check(name, values, limit, gates=True):
    """The least figure over the corners against a floor."""
    corner, value = spec.worst(values, "least")
    return Check(name, value >= limit, f"least {value:.4g} at {corner}, limit {limit:g}", gates)


def ceiling_check(name, values, limit, gates=True, strict=False):
    """The greatest figure over the corners against a ceiling."""
    corner, value = spec.worst(values, "greatest")
    passed = value < limit if strict else value <= limit
    return Check(name, passed, f"greatest {value:.4g} at {corner}, limit {limit:g}", gates)


def match_check(name, got, want, relative=None, absolute=None):
    """got against want, within a relative or an absolute tolerance."""
    if (relative is None) == (absolute is None):
        raise ValueError("give exactly one of relative and absolute")
    if not (want != 0 or absolute is not None):
        raise ValueError(f"{name}: a relative match against zero")
    error = abs(got - want) if absolute is not None else abs(got / want - 1)
    bound = absolute if absolute is not None else relative
    return Check(name, error <= bound, f"{got:.5g} against {want:.5g}")


def ro_body_by_hand(values, temp):
    """Ro's 4kTR divided by an ideal integrator's 1 / (2 pi f Rin Cint), integrated over the band."""
    low, high = noise.BAND_HZ
    density = 4 * noise.BOLTZMANN * (temp + 273.15) * values.ro
    return math.sqrt(density * (2 * math.pi * values.rin * values.cint) ** 2 * (high ** 3 - low ** 3) / 3) * 1e6


def checks(study):
    sizing, limits = study.sizing, study.sizing.limits
    figures = sizing.figures
    found = [match_check(f"reference {ro / 1e3:g} kOhm {cbody * 1e12:g} pF", got, want, absolute=REFERENCE_DEG)
             for ro, cbody, want, got in study.reference]

    found.append(floor_check("loop gain at 50 Hz", {name: row.gain_50hz for name, row in figures.items()},
                             limits["loop_gain_50hz"]))
    found.append(floor_check(f"loop gain at {rld.OWN_GAIN_CORNER}, room below the measured OTA",
                             {rld.OWN_GAIN_CORNER: figures[rld.OWN_GAIN_CORNER].gain_50hz}, rld.OWN_GAIN_FLOOR))
    found.append(floor_check("phase margin at 200 pF", {name: row.pm_deg[rld.BODY] for name, row in figures.items()},
                             limits["phase_margin"]))
    found.append(ceiling_check("saturated body current", {name: row.body_current_ua for name, row in figures.items()},
                               limits["saturated_body_current"]))
    budget = study.budget
    found.append(ceiling_check("noise budget", {budget.corner: budget.total_uvrms}, limits["input_noise"]))
    found.append(ceiling_check("noise budget, VREF through 100 kOhm", {budget.corner: budget.total_vref_uvrms},
                               limits["input_noise_vref_source"]))
    found.append(ceiling_check("OTA noise under its row", {budget.corner: budget.ota_uvrms}, limits["ota_input_noise"]))

    # what the halved-Cint fault needs, printed; a miss here is a finding, never a reason to change the design
    found.append(ceiling_check("halved Cint stays below the phase margin",
                               {name: row.pm_halved_deg for name, row in figures.items()}, limits["phase_margin"],
                               gates=False, strict=True))
    found.append(floor_check("phase margin over 50 to 500 pF (stretch)",
                             {name: min(row.pm_deg.values()) for name, row in figures.items()},
                             limits["phase_margin"], gates=False))

    for name in noise.FIRST_STAGE:
        found.append(match_check(f"noise of {name}, cell against alone", budget.cell.terms_uvrms[name],
                                 budget.single[name], relative=NOISE_MATCH))
    found.append(match_check("Rin noise against 4kTR", budget.rin_uvrms, budget.rin_hand_uvrms, relative=RIN_HAND_MATCH))
    corner = sizing.corners[budget.corner]
    found.append(match_check("Ro noise at the body against an ideal integrator", budget.ro_body_uvrms,
                             ro_body_by_hand(figures[budget.corner].values, corner.temp), relative=RO_HAND_MATCH))

    numpy_tt, lcapy_tt = study.numpy_tt, study.lcapy_tt
    found.append(match_check("lcapy loop gain at 50 Hz", lcapy_tt.gain_50hz, numpy_tt.gain_50hz, relative=LCAPY_GAIN))
    found.append(match_check("lcapy phase margin", lcapy_tt.pm_deg, numpy_tt.pm_deg, absolute=LCAPY_PM_DEG))
    found.append(match_check("lcapy crossover", lcapy_tt.crossover_hz, numpy_tt.crossover_hz, relative=LCAPY_CROSSOVER))
    return found
