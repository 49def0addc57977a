"""Cascode current mirror: a mirror row under a cascode row, ratios by repeated units."""

from bhiko import tech as techmod
from bhiko.devices import mos
from bhiko.devices.base import (RangeError, RequestError, cell_name, derived_name, no_extra, shown, tag, to_count,
                                to_nm)
from bhiko.primitives.group import Group, Row, Slot, StubPitchError, draw, least_length, unit_kind
from bhiko.primitives.placement import DUMMY, MOST_UNITS, PlacementError, symmetric_row, with_dummies


def cascode_mirror(kind, w, l, outputs=(1,), units=2, stack=1, cascode_w=None, cascode_l=None, cascode_stack=1,
                   ring=True, name=None, **extra):
    """IN sinks (nmos) or sources (pmos) the reference, and each output carries its ratio times that.

    The input takes `units` mirror units and each output its ratio times as many,
    placed in one row that reads the same from both ends. Every mirror unit has a
    cascode unit above it in its own column, and the column's middle node joins the
    two. The mirror gates are tied to IN, the drain of the input's cascodes, and the
    cascode gates come from VC, so the mirror's units keep a drain voltage of
    VC less one gate-source voltage.

    kind           "nmos" (the mirror sinks) or "pmos" (it sources)
    w, l           width and length of a mirror unit in um, one finger of 0.3 to 10 um by 0.13 to 10 um
    outputs        the ratio of each output to the input, whole numbers, one output each
    units          mirror units of the input, so an output of ratio r takes r x units
    stack          gates in series in every mirror unit
    cascode_w, cascode_l, cascode_stack   the same for every cascode unit, w, l and 1 if not given
    ring           draw the guard ring, ptap on VSS for nmos and ntap on VDD for pmos
    name           the cell name, mirror_KIND_wW_lL_sS_cas_wW_lL_sS_1toR_uU (and _noring) if not given

    Returns a Device with name, layout, cell, ports, devices (one line a unit or dummy, calling its
    subcircuit), parts (the units and dummies of both rows), terminals and ring (the guard ring in the
    cell's frame, or None). The Metal4 pins are the top 1 um of trunks outside the ring.

    IN                  Metal4 reference current, and the mirror gates
    OUT, or OUT1 and on Metal4 outputs, in the order of `outputs`
    VC                  Metal4 cascode gate bias
    VSS or VDD          Metal1 bottom strip of the ring, the mirror units' sources and the dummies
    """
    no_extra("cascode_mirror", extra)
    make, bulk = unit_kind("cascode_mirror", kind)
    t = techmod.tech()
    table = mos.range_table(kind, t)
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    w_nm = to_nm(w, "w", t.grid, table["finger_w"])
    l_nm = to_nm(l, "l", t.grid, table["l"])
    cw_nm = to_nm(cascode_w, "cascode_w", t.grid, table["finger_w"])
    cl_nm = to_nm(cascode_l, "cascode_l", t.grid, table["l"])
    for parameter, nm, text in (("w", w_nm, w), ("cascode_w", cw_nm, cascode_w)):
        table["finger_w"].check(nm, f"{text} um", parameter)
    for parameter, nm, text in (("l", l_nm, l), ("cascode_l", cl_nm, cascode_l)):
        table["l"].check(nm, f"{text} um", parameter)
    units = to_count(units, "units", 1)
    for parameter, value in (("stack", stack), ("cascode_stack", cascode_stack)):
        value = to_count(value, parameter, 1)
        table["stack"].check(value, shown(value), parameter)
    if not isinstance(outputs, (list, tuple)) or not outputs:
        raise RequestError(f"outputs must be a non-empty list of ratios, got {outputs!r}")
    ratios = [to_count(ratio, f"outputs[{index}]", 1) for index, ratio in enumerate(outputs)]
    if not isinstance(ring, bool):
        raise RequestError(f"ring must be True or False, got {ring!r}")
    total = units * (1 + sum(ratios))
    if total > MOST_UNITS:
        listed = "[" + ", ".join(shown(ratio) for ratio in ratios) + "]"
        raise RangeError("units", f"outputs = {listed} with units = {shown(units)} make {shown(total)} units, more "
                                  f"than the {MOST_UNITS} that one mirror may hold")

    outs = ["OUT"] if len(ratios) == 1 else [f"OUT{index + 1}" for index in range(len(ratios))]
    # a row that reads the same from both ends has room for one odd count, in its middle
    odd = [port for port, ratio in zip(["IN"] + outs, [1] + ratios) if units * ratio % 2]
    if len(odd) > 1:
        raise RangeError("common-centroid", f"units = {units} with outputs = {ratios} give {', '.join(odd)} an odd "
                                            "count of units each, and one row that reads the same from both ends "
                                            "holds only one odd count: make units even")
    labels = ["I"] + [f"O{index + 1}" for index in range(len(ratios))]
    counts = [units] + [ratio * units for ratio in ratios]
    try:
        row = symmetric_row(counts, labels)
        pattern = with_dummies([row], dict(zip(labels, counts)))[0]
    except PlacementError as err:
        raise RangeError("common-centroid", f"units = {units} with outputs = {ratios}: {err}") from None

    lower = make(w, l, stack=stack, tie=False)
    lower_dummy = make(w, l, stack=stack, tie=False, dummy=True)
    try:
        upper = make(cascode_w, cascode_l, stack=cascode_stack, tie=False)
        upper_dummy = make(cascode_w, cascode_l, stack=cascode_stack, tie=False, dummy=True)
    except RangeError as err:
        raise RangeError(err.rule, f"the cascode unit: {err.message}") from None

    if name is None:
        name = (f"mirror_{kind}_w{tag(w_nm)}_l{tag(l_nm)}_s{stack}_cas_w{tag(cw_nm)}_l{tag(cl_nm)}_s{cascode_stack}"
                f"_1to{'_'.join(str(ratio) for ratio in ratios)}_u{units}" + ("" if ring else "_noring"))
        name = derived_name(name, {"outputs": "_".join(str(ratio) for ratio in ratios)})
    name = cell_name(name)

    drains = dict(zip(labels, ["IN"] + outs))
    mirror_slots, cascode_slots = [], []
    for position, label in enumerate(pattern):
        if label == DUMMY:
            mirror_slots.append(Slot(f"M{position}", DUMMY, lower_dummy, {"S": bulk}))
            cascode_slots.append(Slot(f"C{position}", DUMMY, upper_dummy, {"S": bulk}, mirrored=True))
            continue
        middle = f"x{position}"
        mirror_slots.append(Slot(f"M{position}", label, lower, {"D": middle, "G": "IN", "S": bulk}))
        cascode_slots.append(Slot(f"C{position}", label, upper, {"D": drains[label], "G": "VC", "S": middle},
                                  mirrored=True))
    rows = [Row(mirror_slots, ["IN"], "rail", link_up=True),
            Row(cascode_slots, ["VC", "IN"] + outs, "own")]
    group = Group(name, kind, bulk, rows, left=["IN", "VC"], right=outs, ports=["IN"] + outs + ["VC", bulk], ring=ring)
    try:
        return draw(group, t)
    except StubPitchError as err:
        if err.device is lower:
            def unit_of(length):
                return make(w, length, stack=stack, tie=False)
            raise least_length(err, "l", l_nm, table["l"].most, unit_of, t.grid, stack=stack) from None

        def cascode_of(length):
            return make(cascode_w, length, stack=cascode_stack, tie=False)
        raise least_length(err, "cascode_l", cl_nm, table["l"].most, cascode_of, t.grid, stack=cascode_stack) from None
