"""Noise budget of the integrator from ngspice .noise runs.

The first stage is run as a cell, and ngspice gives each device's
input-referred share. Each device is also run alone at the same bias, its
drain noise current read across a noiseless sense resistor and referred to
the input through the pair device's transconductance. The two must agree,
because every drain noise current of a mirror-loaded pair reaches the output
with unit weight.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from bhiko import models, spice
from bhiko.devices.mos import nmos, pmos

BOLTZMANN = 1.380649e-23
BAND_HZ = (0.5, 100.0)
POINTS_PER_DECADE = 20
# the Ro term is integrated in numpy on a finer grid
RO_POINTS = 2001
SENSE_OHMS = 1e3
TAIL_AMPS = 500e-9

# one side of the OTA's pair: 20 fingers of two 10/10 um gates in series
PAIR = dict(w=200, l=10, fingers=20, stack=2, dummies=1)
LOAD = dict(w=80, l=10, fingers=8, stack=8)
# the VREF pin's largest source resistance and its own noise
VREF_SOURCE_OHMS = 100e3
VREF_OWN_UVRMS = 0.5

FIRST_STAGE = ("xn1", "xn2", "xp1", "xp2")


class NoiseError(RuntimeError):
    pass


def _library(process):
    if process not in models.MOS_CORNERS:
        raise NoiseError(f"no MOS corner for process {process!r}")
    return models.MOS_CORNERS[process]


def _band():
    return f"dec {POINTS_PER_DECADE} {BAND_HZ[0]} {BAND_HZ[1]} 1"


def device_terms(printed, instances):
    """Each top-level instance's share of an integrated noise, root of the sum of its devices' squares."""
    squares = dict.fromkeys(instances, 0.0)
    seen = dict.fromkeys(instances, 0)
    pattern = re.compile(r"^inoise_total_n\.(\w+)\.\S+\.n(sg13_lv_[np]mos)\s*=\s*(\S+)\s*$", re.MULTILINE)
    for instance, _, value in pattern.findall(printed):
        if instance not in squares:
            continue
        try:
            squares[instance] += float(value) ** 2
        except ValueError:
            raise NoiseError(f"ngspice printed {value} for a device of {instance}") from None
        seen[instance] += 1
    missing = [name for name, count in seen.items() if count == 0]
    if missing:
        raise NoiseError(f"ngspice printed no noise for {', '.join(missing)}")
    return {name: math.sqrt(value) for name, value in squares.items()}


@dataclass
class FirstStage:
    total_uvrms: float
    terms_uvrms: dict        # from the cell run, by instance
    nodes: dict              # operating point
    gain: float              # output over input noise, over the band


def first_stage(corner):
    pair, load = nmos(**PAIR), pmos(**LOAD)
    vcm = corner.vdd / 2
    deck = f"""* first stage of the OTA, input-referred noise
.lib cornerMOSlv.lib {_library(corner.process)}
{pair.spice}
{load.spice}
vdd vdd 0 {corner.vdd}
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1
xn1 d1 inp tail 0 {pair.name}
xn2 out cm tail 0 {pair.name}
itail tail 0 {TAIL_AMPS}
xp1 d1 d1 vdd vdd {load.name}
xp2 out d1 vdd vdd {load.name}
.control
set num_threads=1
option temp={corner.temp}
op
let v_out = v(out)
let v_d1 = v(d1)
let v_tail = v(tail)
print v_out v_d1 v_tail
noise v(out) vin {_band()}
setplot noise2
print all
.endc
.end
"""
    printed = spice.run(deck)
    nodes = spice.values(printed, ["v_out", "v_d1", "v_tail"])
    totals = spice.values(printed, ["inoise_total", "onoise_total"])
    terms = device_terms(printed, FIRST_STAGE)
    return FirstStage(totals["inoise_total"] * 1e6, {name: value * 1e6 for name, value in terms.items()}, nodes,
                      totals["onoise_total"] / totals["inoise_total"])


def _single(corner, device, drain, gate, source, bulk):
    """One device alone: its gate-referred noise, its drain-side output noise and its gain into the sense resistor."""
    deck = f"""* {device.name} alone at the first stage's bias
.lib cornerMOSlv.lib {_library(corner.process)}
{device.spice}
vs s 0 {source}
vb b 0 {bulk}
vg g0 0 {gate}
vin g g0 dc 0 ac 1
vd dd 0 {drain}
rsense dd d {SENSE_OHMS} noisy=0
x1 d g s b {device.name}
.control
set num_threads=1
option temp={corner.temp}
op
ac lin 1 10 10
let gain = mag(v(d) - v(dd))
print gain
noise v(d, dd) vin {_band()}
setplot noise2
print inoise_total onoise_total
.endc
.end
"""
    return spice.values(spice.run(deck), ["gain", "inoise_total", "onoise_total"])


def single_device_terms(corner, nodes):
    """Each first-stage device's input-referred term from runs of the device alone."""
    pair, load = nmos(**PAIR), pmos(**LOAD)
    vcm = corner.vdd / 2
    left = _single(corner, pair, nodes["v_d1"], vcm, nodes["v_tail"], 0)
    right = _single(corner, pair, nodes["v_out"], vcm, nodes["v_tail"], 0)
    diode = _single(corner, load, nodes["v_d1"], nodes["v_d1"], corner.vdd, corner.vdd)
    mirror = _single(corner, load, nodes["v_out"], nodes["v_d1"], corner.vdd, corner.vdd)
    # the load's drain noise current, referred through the pair's gm into the same sense resistor
    return {
        "xn1": left["inoise_total"] * 1e6,
        "xn2": right["inoise_total"] * 1e6,
        "xp1": diode["onoise_total"] / left["gain"] * 1e6,
        "xp2": mirror["onoise_total"] / right["gain"] * 1e6,
    }


def resistor(string, corner, vcm):
    """Input-referred noise of Rin with no DC current through it, and 4kTR over the band."""
    device = string.device(name="rin")
    deck = f"""* Rin noise at {corner.name}
.lib cornerRES.lib {models.RES_CORNERS[corner.res]}
{device.spice}
vref ref 0 {vcm}
vin a ref dc 0 ac 1
x1 a sum ref rin
.control
set num_threads=1
option temp={corner.temp}
op
noise v(sum) vin {_band()}
setplot noise2
print onoise_total
.endc
.end
"""
    simulated = spice.values(spice.run(deck), ["onoise_total"])["onoise_total"]
    ohms = string.ohms(corner.res, corner.temp)
    return simulated * 1e6, thermal_uvrms(ohms, corner.temp), ohms


def thermal_uvrms(ohms, temp):
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * ohms * (BAND_HZ[1] - BAND_HZ[0])) * 1e6


def ro_terms(loop, temp):
    """Ro's noise referred to VCM, read at the body and read at the OTA's output.

    Ro follows the integrator, so at the body its noise is divided by the gain from VCM to the
    OTA's output. At the OTA's output the loop returns it one for one.
    """
    f = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), RO_POINTS)
    density = 4 * BOLTZMANN * (temp + 273.15) * loop.ro
    referred = density / np.abs(loop.forward(f)) ** 2
    if not np.all(np.isfinite(referred)):
        raise NoiseError("the loop's forward gain is not finite over the band")
    body = math.sqrt(np.trapezoid(referred, f)) * 1e6
    return body, thermal_uvrms(loop.ro, temp)


@dataclass
class Budget:
    corner: str
    cell: FirstStage
    single: dict
    rin_uvrms: float
    rin_hand_uvrms: float
    rin_ohms: float
    ota_uvrms: float
    second_uvrms: float
    total_uvrms: float
    vref_source_uvrms: float
    total_vref_uvrms: float
    second_allowed_uvrms: float
    ro_ohms: float
    ro_body_uvrms: float         # read at the body, as the noise bench reads it
    ro_output_uvrms: float       # read at the OTA's output
    total_output_uvrms: float    # the block's total read at the OTA's output


def budget(corner, rin, ota_uvrms, limit, limit_vref, loop):
    """Both noise rows from the OTA's own noise run, Rin and Ro, and what the first stage leaves to the rest of the OTA.

    The block's total is read at the body, and `loop` is the loop at the corner, which refers Ro's noise there.
    """
    if not ota_uvrms > 0:
        raise NoiseError(f"the OTA's noise must be positive, got {ota_uvrms}")
    vcm = corner.vdd / 2
    cell = first_stage(corner)
    single = single_device_terms(corner, cell.nodes)
    rin_uvrms, hand, ohms = resistor(rin, corner, vcm)
    vref_source = thermal_uvrms(VREF_SOURCE_OHMS, corner.temp)
    ro_body, ro_output = ro_terms(loop, corner.temp)

    # the rest of the OTA: its bias, second stage and output, by difference
    if ota_uvrms < cell.total_uvrms:
        raise NoiseError(f"the OTA's noise of {ota_uvrms:.4g} uVrms is below its own first stage's "
                         f"{cell.total_uvrms:.4g} uVrms, so one of the two runs is wrong")
    rest = math.sqrt(ota_uvrms ** 2 - cell.total_uvrms ** 2)
    block = ota_uvrms ** 2 + rin_uvrms ** 2 + ro_body ** 2
    vref = vref_source ** 2 + VREF_OWN_UVRMS ** 2
    total = math.sqrt(block)
    total_vref = math.sqrt(block + vref)
    total_output = math.sqrt(block - ro_body ** 2 + ro_output ** 2)
    first = cell.total_uvrms ** 2 + rin_uvrms ** 2 + ro_body ** 2
    room = min(limit ** 2 - first, limit_vref ** 2 - first - vref)
    allowed = math.sqrt(room) if room > 0 else 0.0
    return Budget(corner.name, cell, single, rin_uvrms, hand, ohms, ota_uvrms, rest, total,
                  vref_source, total_vref, allowed, loop.ro, ro_body, ro_output, total_output)
