"""rppd string: equal segments in series, dummy segments at both ends, in one tap ring."""

from bhiko import models
from bhiko import tech as techmod
from bhiko.devices.rppd import _draw as draw_string
from bhiko.devices.rppd import range_table as rppd_range
from bhiko.devices.base import (Canvas, Device, Limit, RequestError, cell_name, derived_name, net_name, no_extra, shown,
                                tag, to_count, to_nm, um)

MOST_DUMMIES = 4
RESERVED = {"PLUS", "MINUS"}


def range_table(t=None):
    t = t or techmod.tech()
    table = rppd_range(t)
    table["dummies"] = Limit("dummies", 1, MOST_DUMMIES, "dummies", "dummies", "count")
    return table


def res_string(w, l, segments, dummies=1, well_net=None, name=None, **extra):
    """`segments` rppd segments of w x l in series from PLUS to MINUS, with `dummies` more at each end.

    Without well_net the body lies on the substrate in a ptap ring to VSS. With it, the body lies
    over an NWell that an ntap ring ties to well_net, which is then a port. The dummies sit on the
    ring's net.

    w         width of every segment in um, 0.5 to 1000 um
    l         length of every segment in um, 0.5 to 1000 um
    segments  live segments, 1 to 101
    dummies   dummy segments at each end, 1 to 4
    well_net  the net of the NWell under the body, neither VSS, PLUS, MINUS nor a node r1, r2 and on
    name      the cell name, res_string_wW_lL_sS_dD (and _nw_NET) if not given

    Returns a Device with name, layout, cell, ports, devices (one rppd line a segment, dummies
    included), terminals, nominal (the live segments' resistance in Ohm at the typical corner and
    27 C), unit "Ohm" and ring (the tap ring in the cell's frame):

    PLUS              Metal1 head of the first live segment
    MINUS             Metal1 free head of the last live segment
    VSS or well_net   Metal1 bottom strip of the ring
    """
    no_extra("res_string", extra)
    t = techmod.tech()
    table = range_table(t)
    w_nm = to_nm(w, "w", t.grid, table["w"])
    l_nm = to_nm(l, "l", t.grid, table["l"])
    segments = to_count(segments, "segments", 1)
    dummies = to_count(dummies, "dummies", 1)
    if well_net is not None:
        net_name(well_net, "well_net")
        if well_net.upper() in RESERVED or well_net.upper() == "VSS":
            raise RequestError(f"well_net {well_net} would join the NWell to the string's own ends or to VSS")
        # the nodes between segments are r1, r2 and on, and LVS takes names without case
        if well_net.upper() in {f"R{index}" for index in range(1, segments)}:
            raise RequestError(f"well_net {well_net} is the name of a node inside the string")

    table["w"].check(w_nm, f"{w} um")
    table["l"].check(l_nm, f"{l} um")
    table["segments"].check(segments, shown(segments))
    table["dummies"].check(dummies, shown(dummies))

    body = well_net or "VSS"
    if name is None:
        name = f"res_string_w{tag(w_nm)}_l{tag(l_nm)}_s{segments}_d{dummies}" + (f"_nw_{well_net}" if well_net else "")
        name = derived_name(name, {"well_net": well_net or ""})
    name = cell_name(name)

    canvas = Canvas(name, t.grid)
    _, ring = draw_string(canvas, t, w_nm, l_nm, segments, well_net is not None, dummies, body)

    size = f"w={um(w_nm)} l={um(l_nm)}"
    nodes = ["PLUS"] + [f"r{index}" for index in range(1, segments)] + ["MINUS"]
    lines = [f"XR{index + 1} {nodes[index]} {nodes[index + 1]} {body} rppd {size}" for index in range(segments)]
    lines += [f"XD{index + 1} {body} {body} {body} rppd {size}" for index in range(2 * dummies)]
    device = Device(name, canvas.layout, canvas.cell, ["PLUS", "MINUS", body], lines, terminals=dict(canvas.pins))
    device.nominal = segments * models.passives().rppd_ohms(w_nm * 1e-9, l_nm * 1e-9)
    device.unit = "Ohm"
    device.ring = ring
    return device
