"""The device and primitive cells that `make` builds and signoff judges."""

import tomllib
from pathlib import Path

from bhiko import tech as techmod
from bhiko.devices import Device, cmim, nmos, pmos, rppd
from bhiko.devices.base import Canvas
from bhiko.guarded_route import guarded_route
from bhiko.primitives import cap_array, cascode_mirror, pair, res_string, tap_ring
from bhiko.primitives.guard import driven_guard

GENERATORS = {"nmos": nmos, "pmos": pmos, "cmim": cmim, "rppd": rppd, "pair": pair, "mirror": cascode_mirror,
              "cap_array": cap_array, "res_string": res_string}
SIZING = Path(__file__).resolve().parent.parent / "blocks" / "rld_integrator" / "sizing.toml"

# first cells of the device step
BASIC = [
    ("nmos", dict(w=0.5, l=0.13)),
    ("nmos", dict(w=3, l=0.13, fingers=3, dummies=1)),
    ("nmos", dict(w=8, l=0.5, fingers=4, dummies=1)),
    ("nmos", dict(w=400, l=10, fingers=40, dummies=1)),
    ("pmos", dict(w=0.3, l=0.13)),
    ("pmos", dict(w=2, l=10)),
    ("pmos", dict(w=4, l=1, fingers=4, dummies=1)),
]

# each limit of the range table, just inside, for both kinds
RANGE = [
    dict(w=0.3, l=0.13),
    dict(w=0.3, l=10),
    dict(w=10, l=0.13),
    dict(w=30, l=0.13, fingers=100),
    dict(w=0.3, l=0.13, stack=100),
    dict(w=1.2, l=0.13, fingers=4, stack=25),
]

# Dummies on an L of an odd number of grid steps once put their gate contact
# off the grid. Each such request stands beside a partner 5 nm longer.
ODD_LENGTH = [
    ("pmos", dict(w=41.45, l=8.125, fingers=10, dummies=2)),
    ("nmos", dict(w=7.47, l=0.985, fingers=9, dummies=2)),
    ("pmos", dict(w=45.84, l=4.325, fingers=6, dummies=1)),
    ("nmos", dict(w=15.6, l=0.865, fingers=10, dummies=1)),
]
EVEN_LENGTH = [(kind, dict(request, l=round(request["l"] + 0.005, 3))) for kind, request in ODD_LENGTH]

# series stacks: the first-stage PMOS load, a small NMOS stack with dummies
STACKS = [
    ("pmos", dict(w=80, l=10, fingers=8, stack=8)),
    ("nmos", dict(w=2, l=0.5, fingers=2, dummies=1, stack=3)),
    ("pmos", dict(w=1.5, l=0.135, fingers=3, dummies=2, stack=2)),
]

# MIM capacitors: a small unit, the largest MIM the deck allows, and the range's corners
CAPACITORS = [
    ("cmim", dict(w=7, l=7)),
    ("cmim", dict(w=75, l=75)),
    ("cmim", dict(w=1.14, l=1.145)),
    ("cmim", dict(w=1.14, l=1000)),
]

# rppd resistors: a long thin one over the substrate and over an NWell, and the range's corners
RESISTORS = [
    ("rppd", dict(w=1, l=20, segments=20)),
    ("rppd", dict(w=1, l=20, segments=20, well=True)),
    ("rppd", dict(w=0.5, l=0.5)),
    ("rppd", dict(w=0.5, l=1000)),
    ("rppd", dict(w=1000, l=0.5)),
    ("rppd", dict(w=0.5, l=0.5, segments=101)),
]

# dummy devices, which stand at the ends of a row of matched units
DUMMIES = [
    ("nmos", dict(w=2, l=0.5, fingers=2, stack=3, dummy=True)),
    ("pmos", dict(w=1, l=0.5, dummies=1, dummy=True)),
]

# common-centroid pairs: the OTA's input pair and load pair, a small PMOS pair, a pattern
# given row by row, units of two fingers, and the shortest single gate whose stubs still fit
PAIRS = [
    ("pair", dict(kind="nmos", w=100, l=10, units=10, stack=4, rows=4)),
    ("pair", dict(kind="pmos", w=80, l=10, units=8, stack=8, rows=4, tie_source=True)),
    ("pair", dict(kind="pmos", w=4, l=1, units=2)),
    ("pair", dict(kind="nmos", w=4, l=1, units=4, pattern=["ABBA", "BAAB"])),
    ("pair", dict(kind="pmos", w=8, l=0.5, units=2, fingers=2, stack=2)),
    ("pair", dict(kind="nmos", w=1, l=0.47, units=2)),
]

# cascode mirrors: 1:1 and 1:5 sized like the bias and tail mirrors (100 nA in, 500 nA out),
# two outputs, a PMOS mirror with an odd count in the middle of its row, and the shortest stub pitch
MIRRORS = [
    ("mirror", dict(kind="nmos", w=2, l=10, stack=2, outputs=(1,), units=2)),
    ("mirror", dict(kind="nmos", w=2, l=10, stack=2, outputs=(5,), units=2)),
    ("mirror", dict(kind="nmos", w=1, l=2, outputs=(1, 2), units=2)),
    ("mirror", dict(kind="pmos", w=2, l=2, outputs=(2,), units=1)),
    ("mirror", dict(kind="nmos", w=1, l=0.47, outputs=(1,), units=2)),
]


def _sizing():
    with open(SIZING, "rb") as file:
        return tomllib.load(file)


# the integrator's Rin, Rz and Ro over an NWell tied to VREF, and its Cint, at the sizing table's values
SIZED = _sizing()
BLOCK = [("res_string", dict(w=SIZED["string"][name]["w_um"], l=SIZED["string"][name]["l_um"],
                             segments=SIZED["string"][name]["segments"], well_net="VREF"))
         for name in ("rin", "rz", "ro")]
BLOCK.append(("cap_array", dict(w=SIZED["design"]["cint_unit_um"], l=SIZED["design"]["cint_unit_um"],
                                units=SIZED["design"]["cint_units"])))

# cap arrays: a 100:1 ratio, one capacitor in a dummy ring, two equal ones, an odd count in the middle,
# the least unit length that leaves room for both stubs in a channel, and the most units in one array
ARRAYS = [
    ("cap_array", dict(w=5, l=5, units=(100, 1))),
    ("cap_array", dict(w=7, l=7, units=4, ring=True)),
    ("cap_array", dict(w=4, l=4, units=(2, 2))),
    ("cap_array", dict(w=3, l=3, units=(3, 4))),
    ("cap_array", dict(w=1.14, l=1.22, units=(2, 2))),
    ("cap_array", dict(w=1.14, l=1.145, units=1000)),
]

# rppd strings: over the substrate, and just inside the limits of dummies and segments
STRINGS = [
    ("res_string", dict(w=0.5, l=2, segments=3)),
    ("res_string", dict(w=1, l=2, segments=2, dummies=4, well_net="VREF")),
    ("res_string", dict(w=0.5, l=0.5, segments=101)),
]

# transistors whose gate bar leaves room for a driven guard
GUARDED = [
    ("nmos", dict(w=2, l=1, guard_gate=True)),
    ("pmos", dict(w=4, l=0.5, fingers=2, guard_gate=True)),
]

REQUESTS = (BASIC + [(kind, request) for request in RANGE for kind in ("nmos", "pmos")]
            + ODD_LENGTH + EVEN_LENGTH + STACKS + CAPACITORS + RESISTORS + DUMMIES + PAIRS + MIRRORS
            + BLOCK + ARRAYS + STRINGS + GUARDED)


def ringed(name, kind, unit):
    """An untied transistor in a tap ring of just its size, so that LVS finds the ring on the transistor's bulk.

    A ring alone holds no device, and LVS refuses a cell whose schematic holds none.
    """
    box = unit.cell.bbox()
    ring = tap_ring(kind, box.width() / 1000, box.height() / 1000)
    bulk = ring.ports[0]
    canvas = Canvas(name, techmod.tech().grid)
    canvas.place(ring, 0, 0)
    canvas.place(unit, -box.left, -box.bottom)
    for port in ("D", "G", "S"):
        metal, (x1, y1, x2, y2) = unit.terminals[port]
        canvas.pin(metal, port, (x1 - box.left, y1 - box.bottom, x2 - box.left, y2 - box.bottom))
    metal, rect = ring.terminals[bulk]
    canvas.pin(metal, bulk, rect)
    return Device(name, canvas.layout, canvas.cell, ["D", "G", "S", bulk], [f"XM D G S {bulk} {unit.name}"],
                  terminals=dict(canvas.pins), parts=[unit])


def ringed_nmos():
    return ringed("tap_ring_ptap_nmos", "ptap", nmos(2, 1, tie=False))


def ringed_pmos():
    return ringed("tap_ring_ntap_pmos", "ntap", pmos(4, 0.5, fingers=2, tie=False))


def guarded_pair():
    """A small pair drawn with room around GA, and a driven guard around GA that GB drives."""
    t = techmod.tech()
    inner = pair("nmos", 40, 10, units=4, stack=2, rows=2, guard_gate=True)
    canvas = Canvas("guarded_pair", t.grid)
    canvas.place(inner, 0, 0)
    driven_guard(canvas, t, inner.routes["GA"], inner.routes["GB"])
    for port in inner.ports:
        metal, rect = inner.terminals[port]
        canvas.pin(metal, port, rect)
    return Device("guarded_pair", canvas.layout, canvas.cell, list(inner.ports),
                  [f"X1 {' '.join(inner.ports)} {inner.name}"], terminals=dict(canvas.pins), parts=[inner])


# whole cells built from several primitives, and a tap ring around a transistor of each kind
COMPOSED = [guarded_route, guarded_pair, ringed_nmos, ringed_pmos]


def unique(devices):
    """The devices in order, each name once. Two requests may draw one cell, but never two cells of one name."""
    found = {}
    for device in devices:
        if device.name in found and found[device.name].spice != device.spice:
            raise ValueError(f"two different cells are named {device.name}")
        found.setdefault(device.name, device)
    return list(found.values())


def build_all():
    return unique([GENERATORS[kind](**request) for kind, request in REQUESTS] + [make() for make in COMPOSED])
