"""The device cells that `make` builds and signoff judges."""

from bhiko.devices import cmim, nmos, pmos, rppd

GENERATORS = {"nmos": nmos, "pmos": pmos, "cmim": cmim, "rppd": rppd}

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

REQUESTS = (BASIC + [(kind, request) for request in RANGE for kind in ("nmos", "pmos")]
            + ODD_LENGTH + EVEN_LENGTH + STACKS + CAPACITORS + RESISTORS)


def build_all():
    devices = {}
    for kind, request in REQUESTS:
        device = GENERATORS[kind](**request)
        devices.setdefault(device.name, device)
    return list(devices.values())
