"""Unsalicided p+ poly resistor, rppd.

A resistor of several segments lays them side by side and joins their heads in
series with Metal1 jumpers, so each segment is a straight rppd of its own in the
netlist. The body lies over the substrate inside a ptap ring, or over an NWell
tied through an ntap ring. Either ring is the BN port, the model's bulk node.
"""

from bhiko import models
from bhiko import tech as techmod
from bhiko.devices.base import (Canvas, Device, Limit, RequestError, cell_name, no_extra, shown, spaced, tag, to_count,
                                to_nm, um, widened)
from bhiko.devices.ring import PSD_OVER, RING_GAP, RING_WIDTH, tap_ring

MODEL = "rppd"
PORTS = ["PLUS", "MINUS", "BN"]


def range_table(t=None):
    t = t or techmod.tech()
    return {
        "w": Limit("w", max(t["Rppd.a"], t.device["rppd_minW"]), t.device["rppd_maxW"], "Rppd.a", "rppd_maxW"),
        "l": Limit("l", max(t["Rppd.e"], t.device["rppd_minL"]), t.device["rppd_maxL"], "Rppd.e", "rppd_maxL"),
        # our reading: no more segments than the straight pieces of the kit's most bent rppd
        "segments": Limit("segments", 1, t.device["rppd_maxB"] + 1, "segments", "rppd_maxB", "count"),
    }


def rppd(w, l, segments=1, well=False, name=None, **extra):
    """An rppd of `segments` straight segments of w x l um in series, in a tap ring.

    w         width of every segment in um, 0.5 to 1000 um
    l         length of every segment in um, 0.5 to 1000 um
    segments  segments side by side, 1 to 101, joined head to head by Metal1 jumpers
    well      lay the body over an NWell tied by an ntap ring, not on the substrate in a ptap ring
    name      the cell name, rppd_wW_lL_sS (and _nw) if not given

    Returns a Device with name, layout, cell, ports, devices (one rppd line a segment), terminals,
    nominal (the resistance in Ohm at the typical corner and 27 C) and unit "Ohm":

    PLUS   Metal1 head of the first segment
    MINUS  Metal1 free head of the last segment
    BN     Metal1 bottom strip of the tap ring, the bulk node of every segment
    """
    no_extra("rppd", extra)
    t = techmod.tech()
    table = range_table(t)
    w_nm = to_nm(w, "w", t.grid, table["w"])
    l_nm = to_nm(l, "l", t.grid, table["l"])
    segments = to_count(segments, "segments", 1)
    if not isinstance(well, bool):
        raise RequestError(f"well must be True or False, got {well!r}")

    table["w"].check(w_nm, f"{w} um")
    table["l"].check(l_nm, f"{l} um")
    table["segments"].check(segments, shown(segments))

    if name is None:
        name = f"rppd_w{tag(w_nm)}_l{tag(l_nm)}_s{segments}" + ("_nw" if well else "")
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    _draw(canvas, t, w_nm, l_nm, segments, well)
    nodes = ["PLUS"] + [f"r{index}" for index in range(1, segments)] + ["MINUS"]
    lines = [f"XR{index + 1} {nodes[index]} {nodes[index + 1]} BN {MODEL} w={um(w_nm)} l={um(l_nm)}"
             for index in range(segments)]
    device = Device(name, canvas.layout, canvas.cell, list(PORTS), lines, terminals=dict(canvas.pins))
    device.nominal = segments * models.passives().rppd_ohms(w_nm * 1e-9, l_nm * 1e-9)
    device.unit = "Ohm"
    return device


def _draw(canvas, t, w, l, segments, well, dummies=0, net="BN"):
    """Draws the segments in series between `dummies` dummy segments at each end, tied to the ring's `net`.

    Returns the Metal1 pads of the live segments' ends as (bottom, top) pairs, and the ring.
    """
    grid = t.grid
    cont = t["Cnt.a"]
    poly_cont = t["Cnt.d"]
    block_cont = t["Rppd.c"]
    head = block_cont + cont + poly_cont
    # SalBlocks of neighbours meet, and stay Sal.d from the next head's salicided poly
    gap = t["Sal.c"] + t["Sal.d"]
    pitch = w + gap
    count = segments + 2 * dummies
    right = count * pitch - gap

    def contact_row(x0, y):
        cuts = spaced(x0 + poly_cont, x0 + w - poly_cont, cont, t["Cnt.b"], grid)
        for x in cuts:
            canvas.box("Cont", x, y, x + cont, y + cont)
        height = cont + 2 * poly_cont
        x1, x2 = widened(cuts[0] - t["M1.c1"], cuts[-1] + cont + t["M1.c1"], -(-t["M1.d"] // height // grid) * grid, grid)
        return (x1, y - poly_cont, x2, y + cont + poly_cont)

    ends = []
    for index in range(count):
        x0 = index * pitch
        canvas.box("PolyRes", x0, 0, x0 + w, l)
        canvas.box("GatPoly", x0, -head, x0 + w, 0)
        canvas.box("GatPoly", x0, l, x0 + w, l + head)
        low = contact_row(x0, -block_cont - cont)
        high = contact_row(x0, l + block_cont)
        ends.append((canvas.box("Metal1", *low), canvas.box("Metal1", *high)))
    live = ends[dummies:dummies + segments]

    # jumpers, alternately over the top and under the bottom
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = live[index][side], live[index + 1][side]
        canvas.box("Metal1", first[2], first[1], second[0], first[3])

    canvas.box("SalBlock", -t["Sal.c"], 0, right + t["Sal.c"], l)
    canvas.box("pSD", -t["Rppd.b"], -head - t["Rppd.b"], right + t["Rppd.b"], l + head + t["Rppd.b"])
    canvas.box("EXTBlock", -t["Sal.c"], -head - t["Rppd.d"], right + t["Sal.c"], l + head + t["Rppd.d"])

    body = canvas.bbox(["GatPoly", "PolyRes", "Metal1", "pSD", "EXTBlock", "SalBlock"])
    # the ring's pSD keeps EXTB.c from the EXTBlock
    ring_gap = max(RING_GAP, -(-(t["EXTB.c"] + PSD_OVER) // grid) * grid)
    ring = tap_ring(canvas, t, "ntap" if well else "ptap", body, net, ring_gap)

    # each dummy's heads run straight out to the ring
    low_strip, high_strip = ring.taps[0], ring.taps[1]
    for bottom, top in ends[:dummies] + ends[dummies + segments:]:
        canvas.box("Metal1", bottom[0], low_strip[3] - RING_WIDTH, bottom[2], bottom[1])
        canvas.box("Metal1", top[0], top[3], top[2], high_strip[1] + RING_WIDTH)

    canvas.pin("Metal1", "PLUS", live[0][0])
    last = segments - 1
    canvas.pin("Metal1", "MINUS", live[last][1] if last % 2 == 0 else live[last][0])
    return live, ring
