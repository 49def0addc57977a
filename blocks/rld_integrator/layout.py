"""The RLD integrator laid out whole: python3 blocks/rld_integrator/layout.py [OUT.gds]

The OTA sits on the right. Cint stands west of it with its top plate's tab facing the
OTA's inverting input, and the three rppd strings lie in one row under Cint, Rin
nearest the OTA. The summing node rises from Rin's free head, runs up beside Cint
on TopMetal1 and across to the tab and the OTA's INN pin, all inside one driven
guard at VREF. The OTA's other pins leave its west edge on Metal5 and turn onto
Metal4 columns in the gap between Cint and the OTA.
"""

import importlib.util
import sys
import tomllib
from pathlib import Path

from bhiko import tech as techmod
from bhiko.devices.base import Canvas, Device, RequestError
from bhiko.primitives import cap_array, res_string
from bhiko.primitives.guard import driven_guard
from bhiko.route import Router

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "blocks" / "rld_integrator" / "sizing.toml"
OTA_LAYOUT = ROOT / "blocks" / "rld_ota" / "layout.py"

NAME = "rld_integrator"
PORTS = ["VCM", "VREF", "IBIAS", "RLD", "VDD", "VSS"]

TAB_X = -12000         # east edge of Cint's top-plate tab
SUM_X = -7000          # the summing node's column, over Rin's free head
OUT_X = -10500         # the output's column up to the OTA's OUT pin
ROW_GAP = 8000         # Cint's lowest shape to the top of the string row
STRING_GAP = 5000      # between neighbouring strings
SUM_RISE = 2500        # the summing node's stack above the string row
RLD_RISE = 1500        # RLD's jog above the row
OUT_RISE = 3500        # the output's bus above the row
VREF_DROP = 3000       # the VREF bus under the row
PIN_ROOM = 3000        # pins' wires reach this far past the block's other shapes
PIN_LENGTH = 2000
CBOT_OUT = 2000        # Cint's bottom-plate wire west of its tab
TOP_MARGIN = 5000      # the supply columns reach this far above Cint

CINT_MATCH = 0.001     # drawn Cint against the sizing table's, relative

# Metal4 columns from the OTA's pins, nearest the OTA first
COLUMNS = {"VSS": -1000, "IBIAS": -1510, "VDD": -2020, "VREF": -3030}


class SizingError(RuntimeError):
    """The sizing table is missing, garbled or lacks a value that the layout needs."""


def sizing(path=SIZING):
    """Cint's units and unit side, and each string's w, l and segments, from the sizing table."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing table at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"{path} is not TOML: {err}") from None
    try:
        design = table["design"]
        found = {"cint_units": design["cint_units"], "cint_unit_um": design["cint_unit_um"],
                 "cint_pf": design["cint_pf"]}
        for name in ("rin", "rz", "ro"):
            string = table["string"][name]
            found[name] = (string["w_um"], string["l_um"], string["segments"])
    except (KeyError, TypeError) as err:
        raise SizingError(f"{path} lacks {err}") from None
    if not isinstance(found["cint_units"], int) or isinstance(found["cint_units"], bool) or found["cint_units"] < 1:
        raise SizingError(f"{path}: cint_units must be a whole number of units, got {found['cint_units']!r}")
    for name in ("cint_unit_um", "cint_pf"):
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path}: {name} must be a positive number, got {value!r}")
    return found


def _ota():
    spec = importlib.util.spec_from_file_location("rld_ota_layout", OTA_LAYOUT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.layout()


def _moved(rect, x, y, mirrored=False):
    x1, y1, x2, y2 = rect
    if mirrored:
        x1, x2 = -x2, -x1
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def _centre(rect, grid):
    return (rect[0] + rect[2]) // 2 // grid * grid, (rect[1] + rect[3]) // 2 // grid * grid


def layout(cint_units=None, table=SIZING):
    """The block as a Device, with `cint_units` Cint units, which must be the sizing table's count."""
    sized = sizing(table)
    if cint_units is None:
        cint_units = sized["cint_units"]
    if cint_units != sized["cint_units"] or isinstance(cint_units, bool):
        raise RequestError(f"{NAME}: Cint of {cint_units!r} units is not the sizing table's "
                           f"{sized['cint_units']} units of {sized['cint_unit_um']} um")

    t = techmod.tech()
    grid = t.grid
    canvas = Canvas(NAME, grid)
    router = Router(canvas, t)
    half = router.half

    # the OTA, and its inverting input
    ota = _ota()
    canvas.place(ota, 0, 0)
    inn = ota.terminals["INN"][1]
    inn_x, sum_y = _centre(inn, grid)

    # Cint, mirrored so that its top plate's tab faces the OTA at the height of INN
    side = sized["cint_unit_um"]
    cint = cap_array(side, side, cint_units)
    drawn = cint.nominal * 1e12
    if abs(drawn / sized["cint_pf"] - 1) > CINT_MATCH:
        raise SizingError(f"{cint_units} units of {side} um make {drawn:.4g} pF, not the sizing table's "
                          f"Cint of {sized['cint_pf']} pF")
    tab = cint.terminals["PLUS"][1]
    cint_x = TAB_X + tab[0]
    cint_y = sum_y - _centre(tab, grid)[1]
    canvas.place(cint, cint_x, cint_y, mirrored=True)
    tab = _moved(tab, cint_x, cint_y, True)
    plate = _moved(cint.terminals["MINUS"][1], cint_x, cint_y, True)
    cint_box = cint.cell.bbox()
    cint_bottom = cint_box.bottom + cint_y
    cint_top = cint_box.top + cint_y

    # the string row under Cint: Rin's free head under the summing node's column, then Ro and Rz to the west
    strings = {name: res_string(*sized[name], well_net="VREF") for name in ("rin", "ro", "rz")}
    row_top = cint_bottom - ROW_GAP
    row_y = row_top - max(string.cell.bbox().top for string in strings.values())
    place = {}
    x = SUM_X - _centre(strings["rin"].terminals["MINUS"][1], grid)[0]
    for name in ("rin", "ro", "rz"):
        box = strings[name].cell.bbox()
        if name != "rin":
            x = west - STRING_GAP - box.right
        canvas.place(strings[name], x, row_y)
        place[name] = x
        west = x + box.left

    def head(name, port):
        return _centre(_moved(strings[name].terminals[port][1], place[name], row_y), grid)

    def gap_between(left, right):
        return ((place[left] + strings[left].cell.bbox().right + place[right] + strings[right].cell.bbox().left)
                // 2 // grid * grid)

    # the summing node: up from Rin's head, past the ring, to TopMetal1 and across to Cint and INN
    route = {metal: [] for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
    for metal, rects in ota.routes["INN"].items():
        route[metal] += rects
    head_x, head_y = head("rin", "MINUS")
    low, high = router.via("Metal1", head_x, head_y)
    route["Metal1"].append(low)
    route["Metal2"].append(high)
    stack_y = row_top + SUM_RISE
    route["Metal2"].append(router.vwire("Metal2", head_x, head_y, stack_y))
    for metal, pad in router.stack("Metal2", "TopMetal1", head_x, stack_y).items():
        route[metal].append(pad)
    route["TopMetal1"].append(router.vwire("TopMetal1", head_x, stack_y, sum_y))
    route["TopMetal1"].append(router.hwire("TopMetal1", sum_y, _centre(tab, grid)[0], inn_x))
    route["TopMetal1"].append(tab)
    canvas.label("TopMetal1", "SUM", (head_x, sum_y))

    # Cint's bottom plate west and down to Rz's first head
    cbot_x, cbot_y = head("rz", "PLUS")
    plate_x, plate_y = _centre(plate, grid)
    if cbot_x > plate[0] - CBOT_OUT:
        raise ValueError(f"Rz's head at x = {cbot_x / 1000:g} um lies under Cint")
    router.hwire("Metal5", plate_y, cbot_x, plate_x)
    router.vwire("Metal5", cbot_x, cbot_y, plate_y)
    router.stack("Metal1", "Metal5", cbot_x, cbot_y)

    # the output: Rz's free head and Ro's first head onto a bus above the row, and up to the OTA's OUT pin
    out_y = row_top + OUT_RISE
    rz_x, rz_y = head("rz", "MINUS")
    router.stack("Metal1", "Metal4", rz_x, rz_y)
    router.vwire("Metal4", rz_x, rz_y, out_y)
    ro_x, ro_y = head("ro", "PLUS")
    gap = gap_between("rz", "ro")
    router.stack("Metal1", "Metal3", ro_x, ro_y)
    router.hwire("Metal3", ro_y, gap, ro_x)
    router.vwire("Metal3", gap, ro_y, out_y)
    router.via("Metal3", gap, out_y)
    router.hwire("Metal4", out_y, rz_x, OUT_X)
    canvas.label("Metal4", "out", (OUT_X, out_y))
    out_pin = ota.terminals["OUT"][1]
    out_pin_y = _centre(out_pin, grid)[1]
    router.vwire("Metal4", OUT_X, out_y, out_pin_y)
    router.via("Metal4", OUT_X, out_pin_y)
    router.hwire("Metal5", out_pin_y, OUT_X, out_pin[0] + half)

    # the block's south edge carries VCM and RLD
    vref_y = row_y + min(string.ring.outer[1] for string in strings.values()) - VREF_DROP
    south = vref_y - PIN_ROOM
    vcm_x, vcm_y = head("rin", "PLUS")
    router.stack("Metal1", "Metal3", vcm_x, vcm_y)
    router.vwire("Metal3", vcm_x, south, vcm_y)
    rld_x, rld_y = head("ro", "MINUS")
    rld_gap = gap_between("ro", "rin")
    router.stack("Metal1", "Metal3", rld_x, rld_y)
    rld_jog = row_top + RLD_RISE
    router.vwire("Metal3", rld_x, rld_y, rld_jog)
    router.hwire("Metal3", rld_jog, rld_x, rld_gap)
    router.vwire("Metal3", rld_gap, south, rld_jog)
    for net, x in (("VCM", vcm_x), ("RLD", rld_gap)):
        canvas.pin("Metal3", net, (x - half, south - half, x + half, south + PIN_LENGTH))

    # VREF: every string's ring onto a bus under the row, up its column to the OTA's INP pin and on to the top
    vref_x = COLUMNS["VREF"]
    driver = {"Metal1": [], "Metal4": []}
    for name, string in strings.items():
        ring = _moved(string.ring.taps[0], place[name], row_y)
        driver["Metal1"] += [_moved(tap, place[name], row_y) for tap in string.ring.taps]
        tie_x, tie_y = _centre(ring, grid)
        router.stack("Metal1", "Metal4", tie_x, tie_y)
        router.vwire("Metal4", tie_x, tie_y, vref_y)
    router.hwire("Metal4", vref_y, min(place.values()), vref_x)
    top = cint_top + TOP_MARGIN
    driver["Metal4"].append(router.vwire("Metal4", vref_x, vref_y, top))
    inp = ota.terminals["INP"][1]
    inp_y = _centre(inp, grid)[1]
    router.via("Metal4", vref_x, inp_y)
    router.hwire("Metal5", inp_y, vref_x, inp[0] + half)

    # the supplies and IBIAS up their columns to the top edge
    for net in ("VSS", "IBIAS", "VDD"):
        pin = ota.terminals[net][1]
        x, y = COLUMNS[net], _centre(pin, grid)[1]
        router.hwire("Metal5", y, x, pin[0] + half)
        router.via("Metal4", x, y)
        router.vwire("Metal4", x, y, top)
    for net, x in COLUMNS.items():
        canvas.pin("Metal4", net, (x - half, top - PIN_LENGTH, x + half, top + half))

    # the guard: the OTA's INP shapes and Rin's ring drive it, and it keeps out of Rin's ring on Metal1
    for metal, rects in ota.routes["INP"].items():
        driver.setdefault(metal, []).extend(rects)
    rin_ring = _moved(strings["rin"].ring.outer, place["rin"], row_y)
    inner = (rin_ring[0] + 300, rin_ring[1] + 300, rin_ring[2] - 300, rin_ring[3] - 300)
    driven_guard(canvas, t, route, driver, keepout={"Metal1": [inner]})

    return Device(NAME, canvas.layout, canvas.cell, list(PORTS), terminals=dict(canvas.pins))


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else f"build/gds/{NAME}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    block = layout()
    block.layout.write(str(out))
    box = block.cell.bbox()
    print(f"{NAME}: {out} ({box.width() / 1000:g} x {box.height() / 1000:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
