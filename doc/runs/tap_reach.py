"""An untied transistor of each kind 30 um inside its tap ring, for the kit's DRC: .venv/bin/python doc/runs/tap_reach.py [BUILD [REACH_UM]]

The library does not check how far a composed cell's diffusion lies from its taps, so
this cell is judged by signoff alone (signoff run doc/runs/tap_reach.toml --only drc).
LU.a and LU.b allow 20 um.
"""

import sys
from pathlib import Path

import klayout.db as db

from bhiko import tech
from bhiko.devices import Device, nmos, pmos
from bhiko.devices.base import Canvas
from bhiko.primitives import tap_ring

NAME = "tap_reach"
REACH = 30000        # each transistor's diffusion to the inner edge of its ring's Activ, in nm
GAP = 10000          # between the two rings


def activ(device):
    return device.cell.bbox(device.layout.find_layer(*tech.LAYERS["Activ"]))


def moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def tap_reach(reach=REACH):
    t = tech.tech()
    canvas = Canvas(NAME, t.grid)
    ports = []
    lines = []
    parts = []
    x = 0
    for kind, unit, prefix in (("ptap", nmos(2, 1, tie=False), "N"), ("ntap", pmos(2, 1, tie=False), "P")):
        # the ring's Activ stands this far outside its inner area
        stand = -tap_ring(kind, 1, 1).ring.taps[0][3]
        box = activ(unit)
        margin = reach - stand
        ring = tap_ring(kind, (box.width() + 2 * margin) / 1000, (box.height() + 2 * margin) / 1000)
        at = (x + margin - box.left, margin - box.bottom)
        canvas.place(ring, x, 0)
        canvas.place(unit, *at)

        inner = db.Box(*moved(ring.inner, x, 0))
        if not unit.cell.bbox().moved(*at).inside(inner):
            raise ValueError(f"{unit.name} does not fit inside its ring")

        bulk = ring.ports[0]
        nets = {port: prefix + port for port in ("D", "G", "S")}
        for port, net in nets.items():
            metal, rect = unit.terminals[port]
            canvas.pin(metal, net, moved(rect, *at))
        metal, rect = ring.terminals[bulk]
        canvas.pin(metal, bulk, moved(rect, x, 0))
        ports += list(nets.values()) + [bulk]
        lines.append(f"XM{prefix} {nets['D']} {nets['G']} {nets['S']} {bulk} {unit.name}")
        parts.append(unit)
        x += ring.ring.outer[2] - ring.ring.outer[0] + GAP
    return Device(NAME, canvas.layout, canvas.cell, ports, lines, terminals=dict(canvas.pins), parts=parts)


def main(argv):
    build = Path(argv[1] if len(argv) > 1 else "build")
    reach = round(float(argv[2]) * 1000) if len(argv) > 2 else REACH
    cell = tap_reach(reach)
    gds, spice = cell.write(build / "gds", build / "spice")
    print(f"{NAME}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
