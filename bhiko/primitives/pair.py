"""Common-centroid pair of two equal MOS devices, each split into units, with dummies and a guard ring."""

from bhiko import tech as techmod
from bhiko.devices import mos
from bhiko.devices.base import (RangeError, RequestError, cell_name, derived_name, no_extra, shown, tag, to_count,
                                to_nm)
from bhiko.primitives.group import Group, Row, Slot, StubPitchError, draw, least_length, stub_column, unit_kind
from bhiko.primitives.guard import OBSTACLE, SPACE, WIDTH
from bhiko.primitives.placement import DUMMY, MOST_UNITS, PlacementError, pair_pattern, with_dummies
from bhiko.route import WIRE

SIDES = ("A", "B")
# a guarded gate's stub to the drain's: the two wires, and the guard's space, band and room to the drain
GUARD_STUB_PITCH = WIRE + SPACE["Metal2"] + WIDTH["Metal2"] + OBSTACLE["Metal2"]


def pair(kind, w, l, units, fingers=1, stack=1, rows=None, pattern=None, ring=True, tie_source=False,
         guard_gate=False, name=None, **extra):
    """Two sides of width w each, as `units` equal units a side, each of `fingers` fingers and `stack` gates in series.

    The pattern is built for `rows` rows (one if not given), or given as rows of A and B without dummies.
    With tie_source the sources join the ring's net, as for a load pair at the rail.

    kind        "nmos" or "pmos"
    w           total gate width of each side in um, so a unit is w / units wide and each of its
                fingers w / (units x fingers), 0.3 to 10 um
    l           gate length in um, 0.13 to 10 um
    units       units a side, an even count, at most 500 (1000 units of A and B, dummies not counted)
    fingers     fingers of every unit
    stack       gates in series in every finger
    rows        rows of the built pattern
    pattern     rows of A and B, bottom row first, such as ["ABBA", "BAAB"], in place of rows
    ring        draw the guard ring, ptap on VSS for nmos and ntap on VDD for pmos
    tie_source  join the sources to the ring's net, and leave out the S port
    guard_gate  leave room for a driven guard around side A's gate net on every metal it uses, with GB
                as the guard's driver: every unit's gate bar is lifted as by the generators' guard_gate,
                GA's trunk stands two empty places from DA's, an empty track lies between GA and GB, and
                tracks run only as far as they must. A unit whose GA stub stands under 1.2 um from its
                drain's leaves no room for the guard and is refused.
    name        the cell name, pair_KIND_wW_lL_fF_sS_uU_rR (or the pattern), and _ts, _gg, _noring as
                they apply, if not given

    Returns a Device with name, layout, cell, ports, devices (one line a unit or dummy, calling its
    subcircuit), parts (the unit and the dummy), terminals, ring (the guard ring in the cell's
    frame, or None) and routes (every wire, pad and terminal of each net, {net: {metal: [rect]}},
    which a driven guard takes as its route or driver). The Metal4 pins are the top 1 um of trunks
    outside the ring.

    DA, DB      Metal4 drains of side A and side B
    GA, GB      Metal4 gates of side A and side B
    S           Metal4 joined sources
    VSS or VDD  Metal1 bottom strip of the ring, the bulk of every unit and dummy
    """
    no_extra("pair", extra)
    make, bulk = unit_kind("pair", kind)
    t = techmod.tech()
    table = mos.range_table(kind, t)
    units = to_count(units, "units", 1)
    fingers = to_count(fingers, "fingers", 1)
    stack = to_count(stack, "stack", 1)
    table["fingers"].check(fingers, shown(fingers))
    table["stack"].check(stack, shown(stack))
    table["gates"].check(fingers * stack, f"{fingers * stack} ({fingers} fingers of {stack} in series)")
    if 2 * units > MOST_UNITS:
        raise RangeError("units", f"units = {shown(units)} a side make {shown(2 * units)} units, more than the "
                                  f"{MOST_UNITS} that one pair may hold")
    # on a full grid the x or the y centroid of an odd count falls half-way between two columns or rows
    if units % 2:
        raise RangeError("common-centroid", f"units = {units} is odd: two sides of an odd count on one grid never "
                                            "share a centroid, so a pair takes an even count a side")
    finger_w = table["finger_w"]
    w_nm = to_nm(w, "w", t.grid, finger_w, units * fingers,
                 f" ({units} units of {fingers} finger{'s' if fingers > 1 else ''} of at most {finger_w.most / 1000:g} um)")
    l_nm = to_nm(l, "l", t.grid, table["l"])
    if pattern is not None and rows is not None:
        raise RequestError("pair: give rows or a pattern, not both")
    rows = to_count(1 if rows is None else rows, "rows", 1)
    for flag, value in (("ring", ring), ("tie_source", tie_source), ("guard_gate", guard_gate)):
        if not isinstance(value, bool):
            raise RequestError(f"{flag} must be True or False, got {value!r}")
    if pattern is not None:
        if not isinstance(pattern, (list, tuple)) or not pattern or not all(isinstance(row, str) for row in pattern):
            raise RequestError(f"pattern must be a non-empty list of strings of A and B, got {pattern!r}")
        if not all(pattern):
            raise RequestError(f"every row of the pattern must hold at least one unit, got {pattern!r}")
        if any(set(row) - set(SIDES) for row in pattern):
            raise RequestError(f"a pattern holds only A and B, got {pattern!r}")
    if w_nm % units or (w_nm // units) % t.grid:
        raise RangeError("grid", f"w = {w} um does not split into {units} units on the {t.grid} nm grid")
    unit_nm = w_nm // units
    if unit_nm % fingers or (unit_nm // fingers) % t.grid:
        raise RangeError("grid", f"a unit of w/units = {unit_nm / 1000:g} um does not split into {fingers} "
                                 f"fingers on the {t.grid} nm grid")
    unit_w = unit_nm / 1000
    finger_w.check(unit_nm // fingers, f"{unit_nm // fingers / 1000:g} um ({w} um in {units} units of {fingers} "
                                       f"finger{'s' if fingers > 1 else ''})", "w / (units x fingers)")
    table["l"].check(l_nm, f"{l} um")

    try:
        if pattern is None:
            layout = pair_pattern(units, rows, SIDES)
        else:
            if len(pattern) * max(len(row) for row in pattern) > MOST_UNITS:
                raise PlacementError(f"a pattern may hold at most {MOST_UNITS} units")
            layout = with_dummies([list(row) for row in pattern], {side: units for side in SIDES})
    except PlacementError as err:
        if pattern is None:
            raise RangeError("common-centroid", f"units = {units} with rows = {rows}: {err}") from None
        if str(err).startswith("not common-centroid"):
            raise RangeError("common-centroid", f"pattern = {list(pattern)!r} with its dummies at both ends is {err} "
                                                "(columns counted from the left dummy). Give rows of A and B that "
                                                "share one centre, such as ['ABBA', 'BAAB'], or leave pattern out "
                                                "and give rows") from None
        raise RangeError("common-centroid", f"pattern = {list(pattern)!r} with units = {units}: {err}") from None

    unit = make(unit_w, l, fingers=fingers, stack=stack, tie=False, guard_gate=guard_gate)
    if guard_gate:
        # the guard's band must fit between GA's stub and the drain's, on Metal2
        half = WIRE // 2
        gap = abs(stub_column(unit, "G", t.grid, half) - stub_column(unit, "D", t.grid, half))
        if gap < GUARD_STUB_PITCH:
            def guarded_unit(length):
                return make(unit_w, length, fingers=fingers, stack=stack, tie=False, guard_gate=True)
            refusal = least_length(StubPitchError(unit, gap, GUARD_STUB_PITCH), "l", l_nm, table["l"].most,
                                   guarded_unit, t.grid, fingers, stack)
            raise RangeError("stub pitch", f"with guard_gate, {refusal.message}")
    dummy = make(unit_w, l, fingers=fingers, stack=stack, tie=False, dummy=True)

    source = bulk if tie_source else "S"
    if name is None:
        shape = f"r{rows}" if pattern is None else "_".join(pattern)
        name = f"pair_{kind}_w{tag(w_nm)}_l{tag(l_nm)}_f{fingers}_s{stack}_u{units}_{shape}"
        name += "_ts" if tie_source else ""
        name += "_gg" if guard_gate else ""
        name += "" if ring else "_noring"
        name = derived_name(name, {"pattern": "_".join(pattern) if pattern is not None else ""})
    name = cell_name(name)

    built = []
    count = {}
    for labels in layout:
        slots = []
        for label in labels:
            count[label] = count.get(label, 0) + 1
            if label == DUMMY:
                slots.append(Slot(f"D{count[label]}", DUMMY, dummy, {"S": bulk}))
            else:
                nets = {"D": "D" + label, "G": "G" + label, "S": source}
                slots.append(Slot(f"{label}{count[label]}", label, unit, nets))
        # empty tracks hold the drains apart from the gates and from each other, and a guarded GA from GB,
        # where the guard's band joins GB's track into a wide line that M3.e keeps 0.24 um from GA
        tracks = ["GA", None, "GB"] if guard_gate else ["GA", "GB"]
        built.append(Row(slots, tracks + [None, "DA", None, "DB"], "rail" if tie_source else "line"))

    ports = ["DA", "DB", "GA", "GB"] + ([] if tie_source else ["S"]) + [bulk]
    # a guard band around GA's trunk needs two empty places before DA's
    left = ["GA", None, None, "DA"] if guard_gate else ["GA", "DA"]
    group = Group(name, kind, bulk, built, left=left + ([] if tie_source else ["S"]), right=["GB", "DB"],
                  ports=ports, source_port=None if tie_source else "S", ring=ring, trim=guard_gate)
    try:
        return draw(group, t)
    except StubPitchError as err:
        def unit_of(length):
            return make(unit_w, length, fingers=fingers, stack=stack, tie=False, guard_gate=guard_gate)
        raise least_length(err, "l", l_nm, table["l"].most, unit_of, t.grid, fingers, stack) from None
