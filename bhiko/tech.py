"""SG13G2 layers, grid and the layout rules that the generators draw by."""

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "NWell": (31, 0),
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}

# the kit's devices that the generators instantiate, as subcircuits of its ngspice models
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")

# Sections of the SG13G2 Layout Rules, by rule prefix
SECTIONS = {
    "grid": "3.1 Off-grid",
    "NW": "5.1 NWell",
    "Act": "5.5 Activ",
    "Gat": "5.8 GatPoly",
    "pSD": "5.10 pSD",
    "EXTB": "5.12 EXTBlock",
    "Sal": "5.13 SalBlock",
    "Cnt": "5.14 Cont",
    "M1": "5.16 Metal1",
    "Mn": "5.17 Metal(n)",
    "V1": "5.19 Via1",
    "Vn": "5.20 Via(n)",
    "TV1": "5.21 TopVia1",
    "TM1": "5.22 TopMetal1",
    "Rppd": "6.3 Rppd",
    "MIM": "6.11 MIM",
    "LU": "7.2 Latch-up",
    "Slt": "7.3 Metal Slits",
}

# Every rule the generators use, under the kit's name
RULES = [
    "grid",
    "NW.a", "NW.c", "NW.e",
    "Act.a", "Act.b", "Act.c",
    "Gat.a1", "Gat.a2", "Gat.b", "Gat.c", "Gat.d",
    "pSD.a", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.f",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d", "Mn.f",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Vn.a", "Vn.b", "Vn.c", "Vn.c1",
    "LU.a", "LU.b",
    "EXTB.a", "EXTB.c",
    "Sal.a", "Sal.b", "Sal.c", "Sal.d", "Sal.e",
    "TV1.a", "TV1.b", "TV1.c", "TV1.d",
    "TM1.a", "TM1.b",
    "Rppd.a", "Rppd.b", "Rppd.c", "Rppd.d", "Rppd.e",
    "MIM.a", "MIM.b", "MIM.c", "MIM.d", "MIM.e", "MIM.f", "MIM.g", "MIM.gR",
    "Slt.c",
]

# Areas, held in nm2
AREA_RULES = {"M1.d", "Mn.d", "MIM.f", "MIM.g", "MIM.gR"}

# the deck's table spells a few prefixes its own way
TABLE_PREFIX = {"MIM": "Mim"}

# Device ranges from the kit's PCell parameter table. The model files carry
# no range of their own, and we read the width limit as one finger's.
DEVICE_KEYS = {
    "nmos": ["minL", "maxL", "minW", "maxW", "maxNG"],
    "pmos": ["minL", "maxL", "minW", "maxW", "maxNG"],
    "rppd": ["minL", "maxL", "minW", "maxW", "maxB"],
    "cmim": ["minLW", "maxLW"],
}


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': bhiko draws for {KIT} only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({root})")
    return root


def _read_json(path, what):
    try:
        text = path.read_text()
    except OSError as err:
        raise KitError(f"cannot read the {what} at {path}: {err.strerror}") from None
    try:
        return json.loads(text)
    except ValueError as err:
        raise KitError(f"the {what} at {path} is not valid JSON: {err}") from None


def section(rule):
    prefix = rule.split(".")[0]
    return "SG13G2 Layout Rules, section " + SECTIONS[prefix]


class Tech:
    """Rule values in nm, read from the kit's KLayout DRC deck."""

    def __init__(self, kit=KIT, rules_file=None, device_file=None):
        root = kit_root(kit)
        klayout = root / "libs.tech" / "klayout"
        rules_file = Path(rules_file or klayout / "tech/drc/rule_decks/sg13g2_tech_default.json")
        device_file = Path(device_file or klayout / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json")

        deck = _read_json(rules_file, "DRC rule table")
        table = deck.get("drc_rules") if isinstance(deck, dict) else None
        if not isinstance(table, dict):
            raise KitError(f"the DRC rule table at {rules_file} has no drc_rules section")
        self.rules = {}
        for rule in RULES:
            prefix, _, letter = rule.partition(".")
            key = TABLE_PREFIX.get(prefix, prefix) + ("_" + letter if letter else "")
            value = table.get(key)
            if not isinstance(value, (int, float)) or value < 0:
                raise KitError(f"rule {rule} is missing or not a length in {rules_file}")
            self.rules[rule] = round(value * (1e6 if rule in AREA_RULES else 1000))
        self.grid = self.rules["grid"]
        if self.grid <= 0:
            raise KitError(f"grid of {self.grid} nm in {rules_file}")

        params = _read_json(device_file, "PCell parameter table")
        techparams = params.get("pcells") if isinstance(params, dict) else None
        if not isinstance(techparams, dict):
            raise KitError(f"the PCell parameter table at {device_file} has no pcells section")
        self.device = {}
        for kind, keys in DEVICE_KEYS.items():
            for key in keys:
                name = f"{kind}_{key}"
                if name not in techparams:
                    raise KitError(f"{name} is missing from {device_file}")
                self.device[name] = _parse_value(techparams[name], name, device_file)

    def __getitem__(self, rule):
        return self.rules[rule]

    def on_grid(self, nm):
        return nm % self.grid == 0


def _parse_value(text, name, path):
    scale = {"m": 1_000_000, "u": 1000, "n": 1, "": 1}
    text = str(text).strip()
    suffix = text[-1] if text and text[-1].isalpha() else ""
    try:
        number = float(text[: len(text) - len(suffix)])
    except ValueError:
        raise KitError(f"{name} = '{text}' in {path} is not a number") from None
    if suffix not in scale:
        raise KitError(f"{name} = '{text}' in {path} has an unknown unit")
    if name.endswith(("NG", "B")):
        return int(number)
    return round(number * scale[suffix])


_default = None


def tech():
    global _default
    if _default is None:
        _default = Tech()
    return _default
