"""A cascode mirror into the tail of a common-centroid pair, in one tap ring: .venv/bin/python examples/mirror_tail.py [BUILD]

The mirror sinks twice IBIAS from the pair's joined sources. Both parts keep their own
ptap rings, and Metal1 straps tie those to the outer ring on VSS.
"""

import sys
from pathlib import Path

from bhiko import tech
from bhiko.devices import Device
from bhiko.devices.base import Canvas
from bhiko.primitives import cascode_mirror, pair, tap_ring
from bhiko.route import Router

NAME = "mirror_tail"
PORTS = ["IBIAS", "VC", "GA", "GB", "DA", "DB", "VSS"]
GAP = 5000           # between the two parts, in nm


def moved(rect, at):
    return (rect[0] + at[0], rect[1] + at[1], rect[2] + at[0], rect[3] + at[1])


def centre(rect, grid):
    return (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid


def mirror_tail():
    t = tech.tech()
    grid = t.grid
    canvas = Canvas(NAME, grid)
    router = Router(canvas, t)

    mirror = cascode_mirror("nmos", 1, 2, outputs=(2,), units=2)
    inputs = pair("nmos", 4, 1, units=2)

    # ring around both parts, side by side with their bottoms level
    mirror_box, pair_box = mirror.cell.bbox(), inputs.cell.bbox()
    width = mirror_box.width() + GAP + pair_box.width()
    height = max(mirror_box.height(), pair_box.height())
    ring = tap_ring("ptap", width / 1000, height / 1000)
    mirror_at = (-mirror_box.left, -mirror_box.bottom)
    pair_at = (mirror_box.width() + GAP - pair_box.left, -pair_box.bottom)
    canvas.place(ring, 0, 0)
    canvas.place(mirror, *mirror_at)
    canvas.place(inputs, *pair_at)

    # tail, on Metal5 between the two trunks
    out = moved(mirror.terminals["OUT"][1], mirror_at)
    source = moved(inputs.terminals["S"][1], pair_at)
    y = min(out[3], source[3]) - router.width("Metal4")
    out_x, source_x = centre(out, grid)[0], centre(source, grid)[0]
    router.via("Metal4", out_x, y)
    router.via("Metal4", source_x, y)
    router.hwire("Metal5", y, out_x, source_x)

    # grounds
    strip_y = centre(ring.terminals["VSS"][1], grid)[1]
    for part, at in ((mirror, mirror_at), (inputs, pair_at)):
        x, part_y = centre(moved(part.terminals["VSS"][1], at), grid)
        router.vwire("Metal1", x, strip_y, part_y)

    # pins
    for part, at, port, net in ((mirror, mirror_at, "IN", "IBIAS"), (mirror, mirror_at, "VC", "VC"),
                                (inputs, pair_at, "GA", "GA"), (inputs, pair_at, "GB", "GB"),
                                (inputs, pair_at, "DA", "DA"), (inputs, pair_at, "DB", "DB")):
        metal, rect = part.terminals[port]
        canvas.pin(metal, net, moved(rect, at))
    canvas.pin("Metal1", "VSS", ring.terminals["VSS"][1])

    # netlist
    calls = [("MIRROR", mirror, {"IN": "IBIAS", "OUT": "tail", "VC": "VC", "VSS": "VSS"}),
             ("PAIR", inputs, {"DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "S": "tail", "VSS": "VSS"})]
    lines = [f"X{label} {' '.join(nets[port] for port in part.ports)} {part.name}" for label, part, nets in calls]
    return Device(NAME, canvas.layout, canvas.cell, list(PORTS), lines, terminals=dict(canvas.pins),
                  parts=[mirror, inputs])


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build")
    device = mirror_tail()
    gds, spice = device.write(out / "gds", out / "spice")
    box = device.cell.bbox()
    print(f"{NAME}: {gds} {spice} ({box.width() / 1000:g} x {box.height() / 1000:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
