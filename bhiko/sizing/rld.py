"""Sizing of the right-leg-drive integrator.

Ro is sized through the kit's rppd model to its target at the typical corner
and checked in ngspice. Cint is a fixed number of equal MIM units. Rin is
then placed at the geometric centre of the window between the two binding
rows, the loop gain at 50 Hz at its worst corner and the phase margin at its
worst corner, and Rz puts the lead zero at a fixed multiple of fc.
"""

import math
from dataclasses import dataclass, field, replace

from bhiko import bench, models, spec, spice
from bhiko import tech as techmod
from bhiko.devices.cmim import cmim
from bhiko.devices.rppd import rppd
from bhiko.sizing.loop import Loop, Ota, margins

# loop benches of the plan
BODY = 200e-12
BODY_SWEEP = (50e-12, 200e-12, 500e-12)
ELECTRODE = (51e3, 47e-9)
VCM_SOURCE = (6e3, 200e3)

# second pole where the OTA alone keeps 60 degrees as a follower, the least its row allows
P2_OVER_GBW = math.tan(math.radians(60))

CINT = 50e-12
CINT_UNITS = 16
ZERO_OVER_FC = 5.0
RO = 150e3
RESISTOR_WIDTH_UM = 1.0
SEGMENT_UM = 20.0
PICK_STEP_OHMS = 1e3
# finding 1: room for an OTA a little below its measured figures
OWN_GAIN_FLOOR = 103.0
OWN_GAIN_CORNER = "slow_hot"

MATCH = 2e-4          # ngspice against the target
ATTEMPTS = 3
RIN_RANGE = (10e3, 10e6)
BISECTIONS = 40


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class String:
    """Equal rppd segments in series."""
    w_nm: int
    l_nm: int
    segments: int
    well: bool = False

    def ohms(self, corner="typ", temp=models.TNOM):
        one = models.passives().rppd_ohms(self.w_nm * 1e-9, self.l_nm * 1e-9, corner, temp)
        return self.segments * one

    def device(self, name=None):
        return rppd(self.w_nm / 1000, self.l_nm / 1000, segments=self.segments, well=self.well, name=name)

    def stretched(self, ratio):
        grid = techmod.tech().grid
        return replace(self, l_nm=grid * round(self.l_nm * ratio / grid))


def string_for(target, width_um=RESISTOR_WIDTH_UM, segment_um=SEGMENT_UM, well=False):
    """A string of about segment_um long segments that comes closest to target at the typical corner."""
    if not target > 0:
        raise SizingError(f"a resistor of {target} Ohm cannot be drawn")
    passives = models.passives()
    grid = techmod.tech().grid
    w = width_um * 1e-6
    unit = passives.rppd_ohms(w, segment_um * 1e-6)
    segments = max(1, round(target / unit))
    heads = passives.rppd_ohms(w, 0.0)
    length = (target / segments - heads) * (w + passives.rppd_dw) / passives.rsh["typ"]
    if length <= 0:
        raise SizingError(f"{target} Ohm is below the heads of {segments} segments")
    w_nm = round(width_um * 1000)
    string = String(w_nm, grid * round(length * 1e9 / grid), segments, well)
    string.device()   # the generator's range table refuses what cannot be drawn
    return string


def spice_ohms(string, corner="typ", temp=models.TNOM):
    """The string's resistance in ngspice, from its own netlist."""
    return spice.ohms(string.device(name="string"), corner, temp)


def size_through_model(target, well=False):
    """Sizes a string to target at the typical corner, checked in ngspice."""
    string = string_for(target, well=well)
    for _ in range(ATTEMPTS):
        measured = spice_ohms(string)
        if abs(measured / target - 1) <= MATCH:
            return string, measured
        string = string.stretched(target / measured)
    raise SizingError(f"no string came within {MATCH:.0e} of {target} Ohm in ngspice after {ATTEMPTS} attempts")


def unit_side_um(farads):
    """Side of a square cap_cmim of the given capacitance at the typical corner, on the grid."""
    passives = models.passives()
    area, perimeter = passives.carea["typ"], passives.cperim
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * farads)) / (2 * area)
    grid = techmod.tech().grid
    side_um = grid * round(side * 1000 / grid) / 1000
    cmim(side_um, side_um)   # refused past MIM.g
    return side_um


def measured_ota(figures):
    """The two-pole OTA of the loop model from the ota bench's figures at one corner."""
    gbw = figures["gbw_khz"] * 1e3
    return Ota(figures["dc_gain_db"], gbw, gbw * P2_OVER_GBW, figures["rout_kohm"] * 1e3)


def ota_benches(corners, deck=bench.OTA_BENCH):
    return {name: bench.run_ota(corner, deck) for name, corner in corners.items()}


@dataclass(frozen=True)
class Passives:
    """Passive values at one corner."""
    rin: float
    rz: float
    ro: float
    cint: float


def corner_loop(amplifier, values, cbody=BODY, cint_scale=1.0):
    return Loop(rin=values.rin, cint=values.cint * cint_scale, rz=values.rz, ro=values.ro, cbody=cbody,
                ota=amplifier, source_ohms=VCM_SOURCE[0], source_pole_hz=VCM_SOURCE[1],
                electrode_ohms=ELECTRODE[0], electrode_farads=ELECTRODE[1])


def cint_at(side_um, corner):
    one = models.passives().cmim_farads(side_um * 1e-6, side_um * 1e-6, corner.cap, corner.temp)
    return CINT_UNITS * one


def _bisect(holds, low, high, want_low):
    """Edge of the region where holds() is true, on a log scale, by a fixed count of halvings."""
    lo, hi = math.log(low), math.log(high)
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        if holds(math.exp(mid)) == want_low:
            lo = mid
        else:
            hi = mid
    return math.exp((lo + hi) / 2)


@dataclass
class Window:
    low: float          # least Rin that keeps the phase margin
    high: float         # greatest Rin that keeps the loop gain
    pick: float


def window(corners, otas, ro, side_um, gain_floor, pm_floor):
    """The Rin window at the typical corner, with Rz at Rin / ZERO_OVER_FC."""
    unit = String(round(RESISTOR_WIDTH_UM * 1000), round(SEGMENT_UM * 1000), 1)

    def at(rin, name):
        corner = corners[name]
        scale = unit.ohms(corner.res, corner.temp) / unit.ohms()
        values = Passives(rin * scale, rin / ZERO_OVER_FC * scale, ro.ohms(corner.res, corner.temp),
                          cint_at(side_um, corner))
        return margins(corner_loop(otas[name], values))

    def gain_holds(rin):
        return spec.worst({name: at(rin, name).gain_50hz for name in corners}, "least")[1] >= gain_floor

    def pm_holds(rin):
        return spec.worst({name: at(rin, name).pm_deg for name in corners}, "least")[1] >= pm_floor

    low, high = RIN_RANGE
    if not gain_holds(low) or gain_holds(high):
        raise SizingError(f"the loop gain does not fall through {gain_floor} between {low} and {high} Ohm of Rin")
    if pm_holds(low) or not pm_holds(high):
        raise SizingError(f"the phase margin does not rise through {pm_floor} between {low} and {high} Ohm of Rin")
    top = _bisect(gain_holds, low, high, want_low=True)
    bottom = _bisect(pm_holds, low, high, want_low=False)
    if bottom >= top:
        raise SizingError(f"no window: the phase margin needs Rin above {bottom:.0f} Ohm, "
                          f"the loop gain needs it below {top:.0f} Ohm")
    pick = PICK_STEP_OHMS * round(math.sqrt(bottom * top) / PICK_STEP_OHMS)
    return Window(bottom, top, pick)


@dataclass
class CornerFigures:
    name: str
    values: Passives
    ro_spice: float
    gain_50hz: float
    crossover_hz: float
    pm_deg: dict = field(default_factory=dict)       # by body capacitance
    pm_halved_deg: float = 0.0
    body_current_ua: float = 0.0


@dataclass
class Sizing:
    corners: dict
    limits: dict
    window: Window
    cint_side_um: float
    cint: float
    rin: String
    rz: String
    ro: String
    typical_spice: dict
    figures: dict
    otas: dict
    ota_figures: dict


# The sizing stands on these corners. Corners that the crossings study added later are held by
# signoff, and moving Rin for them would redo the block.
SIZED_CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold")


def size(config=spec.CONFIG, deck=bench.OTA_BENCH):
    configured = spec.corners(config)
    missing = [name for name in SIZED_CORNERS if name not in configured]
    if missing:
        raise SizingError(f"{config} has no {', '.join(missing)} corner")
    corners = {name: configured[name] for name in SIZED_CORNERS}
    limits = {name: spec.limit(name, config) for name in
              ("loop_gain_50hz", "phase_margin", "saturated_body_current", "input_noise", "input_noise_vref_source",
               "ota_input_noise")}

    ro, ro_typical = size_through_model(RO, well=True)
    side = unit_side_um(CINT / CINT_UNITS)
    ota_figures = ota_benches(corners, deck)
    otas = {name: measured_ota(figures) for name, figures in ota_figures.items()}
    span = window(corners, otas, ro, side, limits["loop_gain_50hz"], limits["phase_margin"])
    rin, rin_typical = size_through_model(span.pick, well=True)
    rz, rz_typical = size_through_model(PICK_STEP_OHMS * round(span.pick / ZERO_OVER_FC / PICK_STEP_OHMS), well=True)

    figures = {}
    for name, corner in corners.items():
        values = Passives(rin.ohms(corner.res, corner.temp), rz.ohms(corner.res, corner.temp),
                          ro.ohms(corner.res, corner.temp), cint_at(side, corner))
        ro_spice = spice_ohms(ro, corner.res, corner.temp)
        if abs(ro_spice / values.ro - 1) > 5e-3:
            raise SizingError(f"Ro at {name} is {values.ro:.0f} Ohm in the model and {ro_spice:.0f} Ohm in ngspice")
        nominal = margins(corner_loop(otas[name], values))
        row = CornerFigures(name, values, ro_spice, nominal.gain_50hz, nominal.crossover_hz)
        for cbody in BODY_SWEEP:
            row.pm_deg[cbody] = margins(corner_loop(otas[name], values, cbody=cbody)).pm_deg
        row.pm_halved_deg = margins(corner_loop(otas[name], values, cint_scale=0.5)).pm_deg
        row.body_current_ua = corner.vdd / ro_spice * 1e6
        figures[name] = row

    return Sizing(corners, limits, span, side, CINT_UNITS * models.passives().cmim_farads(side * 1e-6, side * 1e-6),
                  rin, rz, ro, {"rin": rin_typical, "rz": rz_typical, "ro": ro_typical}, figures, otas, ota_figures)
