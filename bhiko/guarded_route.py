"""A guarded summing node: an rppd string's end, a MIM top plate and a gate on one route inside a driven guard."""

import klayout.db as db

from bhiko import tech as techmod
from bhiko.devices import nmos
from bhiko.devices.base import Canvas, Device
from bhiko.devices.ring import check_reach, tap_ring
from bhiko.primitives.cap_array import cap_array
from bhiko.primitives.guard import driven_guard
from bhiko.primitives.res_string import res_string
from bhiko.route import Router

NAME = "guarded_route"
PORTS = ["IN", "SUM", "OUT", "D", "VREF", "VSS"]
GAP = 10000           # between neighbouring parts
MOS_RING_GAP = 1500   # room for the gate's Metal1 guard inside the transistor's ptap ring
CLEAR = 4000          # parts' tops to the route
STACK_OUT = 8000      # the stack down from TopMetal1 stands this far left of the capacitor's tab


def _moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def _centre(rect, grid):
    return (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid


def guarded_route():
    t = techmod.tech()
    grid = t.grid
    canvas = Canvas(NAME, grid)
    router = Router(canvas, t)

    string = res_string(1, 5, 5, well_net="VREF")
    array = cap_array(10, 10, 4)
    mos = nmos(2, 1, tie=False, guard_gate=True)

    # the string at the origin, then the transistor in its own ptap ring
    canvas.place(string, 0, 0)
    string_box = string.cell.bbox()
    mos_box = mos.cell.bbox()
    mos_x = string_box.right + GAP + MOS_RING_GAP - mos_box.left
    canvas.place(mos, mos_x, 0)
    body = db.Box(mos_box.left + mos_x, mos_box.bottom, mos_box.right + mos_x, mos_box.top)
    ring = tap_ring(canvas, t, "ptap", body, "VSS", MOS_RING_GAP)
    activ = mos.cell.bbox(mos.layout.find_layer(*techmod.LAYERS["Activ"]))
    check_reach(t, ring, [(activ.left + mos_x, activ.bottom, activ.right + mos_x, activ.top)])
    source = _moved(mos.terminals["S"][1], mos_x, 0)
    canvas.box("Metal1", source[0], ring.taps[0][1], source[2], source[1])

    # the capacitor beside them, its PLUS tab level with the route
    route_y = max(string_box.top, ring.outer[3]) + CLEAR
    tab = array.terminals["PLUS"][1]
    array_x = ring.outer[2] + GAP + STACK_OUT - tab[0]
    array_y = route_y - _centre(tab, grid)[1]
    canvas.place(array, array_x, array_y)
    tab = _moved(tab, array_x, array_y)

    # the route: up from the string's end and from the gate, along Metal2, up to TopMetal1 and on to the tab
    route = {metal: [] for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
    head_x, head_y = _centre(string.terminals["MINUS"][1], grid)
    route["Metal2"].append(router.via("Metal1", head_x, head_y)[1])
    route["Metal2"].append(router.vwire("Metal2", head_x, head_y, route_y))
    # The gate leaves the transistor's ring on Metal3, because on Metal2 it would cross over the ring's VSS.
    gate_x, gate_y = _centre(_moved(mos.terminals["G"][1], mos_x, 0), grid)
    for metal, pad in router.stack("Metal1", "Metal3", gate_x, gate_y).items():
        route[metal].append(pad)
    route["Metal3"].append(router.vwire("Metal3", gate_x, gate_y, route_y))
    low, high = router.via("Metal2", gate_x, route_y)
    route["Metal2"].append(low)
    route["Metal3"].append(high)
    stack_x = tab[0] - STACK_OUT
    route["Metal2"].append(router.hwire("Metal2", route_y, head_x, stack_x))
    for metal, pad in router.stack("Metal2", "TopMetal1", stack_x, route_y).items():
        route[metal].append(pad)
    route["TopMetal1"].append(router.hwire("TopMetal1", route_y, stack_x, tab[0]))

    # the guard, tied to the string's ntap ring and kept out of the string
    string_ring = string.ring
    driver = {"Metal1": list(string_ring.taps)}
    inner = (string_ring.outer[0] + 300, string_ring.outer[1] + 300, string_ring.outer[2] - 300, string_ring.outer[3] - 300)
    driven_guard(canvas, t, route, driver, keepout={"Metal1": [inner]})

    # pins
    canvas.pin("Metal1", "IN", string.terminals["PLUS"][1])
    canvas.pin("Metal2", "SUM", route["Metal2"][-1])
    canvas.pin("Metal5", "OUT", _moved(array.terminals["MINUS"][1], array_x, array_y))
    canvas.pin("Metal2", "D", _moved(mos.terminals["D"][1], mos_x, 0))
    canvas.pin("Metal1", "VREF", string_ring.taps[0])

    lines = [
        f"XR IN SUM VREF {string.name}",
        f"XC SUM OUT {array.name}",
        f"XM D SUM VSS VSS {mos.name}",
    ]
    return Device(NAME, canvas.layout, canvas.cell, list(PORTS), lines, terminals=dict(canvas.pins),
                  parts=[string, array, mos])
