"""Passive device values read from the kit's ngspice model files."""

import ast
import operator
import re
from pathlib import Path

from bhiko import tech as techmod
from bhiko.tech import KitError

TNOM = 27.0

MOS_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RES_CORNERS = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
CAP_CORNERS = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _number(text, what, path):
    """A SPICE number or a product of numbers, as in 0.9*1.5E-15."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError
    try:
        return walk(ast.parse(text.strip(), mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise KitError(f"{what} = '{text.strip()}' in {path} is not a number") from None


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise KitError(f"cannot read the model file {path}: {err.strerror}") from None


def _statements(text):
    """Lines with SPICE continuations joined and comments dropped."""
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _assignments(statement):
    return dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*([^\s()]+)", statement))


def library_param(path, section, name):
    """A .param of one .LIB section of a corner file."""
    inside = False
    for statement in _statements(_read(path)):
        words = statement.split()
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1] == section
        elif head == ".endl":
            if inside:
                break
        elif inside and head == ".param":
            match = re.match(r"\s*(\w+)\s*=\s*(.+)$", statement[len(words[0]):])
            if match and match.group(1).lower() == name.lower():
                return _number(match.group(2), name, path)
    raise KitError(f"no .param {name} in section {section} of {path}")


def subckt_params(path, name):
    """Parameters of a .subckt, up to its first element line."""
    params = {}
    inside = False
    for statement in _statements(_read(path)):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            params.update(_assignments(statement))
        elif inside:
            if words[0].lower() != ".param":
                return params
            params.update(_assignments(statement))
    raise KitError(f"no subcircuit {name} in {path}")


def model_params(path, name):
    for statement in _statements(_read(path)):
        words = statement.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1] == name:
            return _assignments(statement.replace("(", " ").replace(")", " "))
    raise KitError(f"no model {name} in {path}")


def _value(params, key, what, path):
    if key not in params:
        raise KitError(f"{what} has no {key} in {path}")
    return _number(params[key], f"{what} {key}", path)


class Passives:
    """rppd and cap_cmim parameters at the corners of the kit's model files."""

    def __init__(self, kit=techmod.KIT, models=None):
        models = Path(models or techmod.kit_root(kit) / "libs.tech" / "ngspice" / "models")
        res_corners = models / "cornerRES.lib"
        res_models = models / "resistors_mod.lib"
        cap_corners = models / "cornerCAP.lib"
        cap_models = models / "capacitors_mod.lib"

        self.rsh = {corner: library_param(res_corners, section, "rsh_rppd") for corner, section in RES_CORNERS.items()}
        rppd = subckt_params(res_models, "rppd")
        match = re.fullmatch(r"w\s*\+\s*(" + _NUMBER + ")", rppd.get("weff", ""))
        if not match:
            raise KitError(f"rppd weff = '{rppd.get('weff')}' in {res_models} is not w plus a width")
        card = model_params(res_models, "res_rppd")
        # xw of the r3_cmc card is in um, and a second widening on top of the subcircuit's
        self.rppd_dw = float(match.group(1)) + _value(card, "xw", "res_rppd", res_models) * 1e-6
        self.rppd_rzspec = _value(rppd, "rzspec", "rppd", res_models)
        self.rppd_tc1 = _value(card, "tc1", "res_rppd", res_models)
        self.rppd_tc2 = _value(card, "tc2", "res_rppd", res_models)
        self.rppd_tc1rc = _value(card, "tc1rc", "res_rppd", res_models)

        self.carea = {corner: library_param(cap_corners, section, "cap_carea") for corner, section in CAP_CORNERS.items()}
        core = model_params(cap_models, "cmim_core")
        self.cperim = _value(core, "cjsw", "cmim_core", cap_models)
        self.cmim_tc1 = _value(core, "tc1", "cmim_core", cap_models)
        self.cmim_tc2 = _value(core, "tc2", "cmim_core", cap_models)
        for name, value in [("rsh_rppd", min(self.rsh.values())), ("cap_carea", min(self.carea.values())),
                            ("rppd width offset", self.rppd_dw), ("rppd rzspec", self.rppd_rzspec),
                            ("cmim_core CJSW", self.cperim)]:
            if value <= 0:
                raise KitError(f"{name} of {value} in {models} is not positive")

    def rppd_ohms(self, w, l, corner="typ", temp=TNOM):
        """One straight rppd of w by l (m), both heads included."""
        delta = temp - TNOM
        body = self.rsh[corner] * l / (w + self.rppd_dw) * (1 + self.rppd_tc1 * delta + self.rppd_tc2 * delta ** 2)
        heads = 2 * self.rppd_rzspec / w * (1 + self.rppd_tc1rc * delta)
        return body + heads

    def cmim_farads(self, w, l, corner="typ", temp=TNOM):
        """One cap_cmim of w by l (m)."""
        delta = temp - TNOM
        w_um, l_um = w * 1e6, l * 1e6
        core = self.carea[corner] * w_um * l_um + self.cperim * 2 * (w_um + l_um)
        return core * (1 + self.cmim_tc1 * delta + self.cmim_tc2 * delta ** 2)


_default = None


def passives():
    global _default
    if _default is None:
        _default = Passives()
    return _default
