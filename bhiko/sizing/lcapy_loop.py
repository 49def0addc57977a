"""The RLD loop as an lcapy netlist, solved symbolically.

This model shares no code with the numpy loop model. It builds its own
netlist from the element values, lets lcapy solve the transfer function from
the sensed body voltage back to the body, and finds the crossovers as the
positive real roots of |N(jw)|^2 - |D(jw)|^2. The phase is unwrapped by
adding up the phase of each pole and zero from DC, so no scan is needed.
"""

import math
from dataclasses import dataclass

import numpy as np
import sympy

DIGITS = 40
ROOT_STEPS = 500
BUFFER_OHMS = 1000


class LcapyError(RuntimeError):
    pass


def netlist(loop):
    """Nodes: 1 sensed body, 2-4 averager, 5 VCM, 6 summing node, 7 Rz to Cint, 8 output, 9-12 OTA poles,
    13 electrode, 14 body, 15 behind the OTA's output resistance."""
    if loop.ota is None or loop.source_pole_hz is None or loop.electrode_ohms is None:
        raise LcapyError("the lcapy model needs the OTA, the VCM source pole and the electrode")
    ota = loop.ota
    a0 = 10 ** (ota.a0_db / 20)

    def cap(pole_hz):
        return repr(1 / (2 * math.pi * pole_hz * BUFFER_OHMS))

    lines = [
        "E1 2 0 1 0 1",
        f"Ra 2 3 {BUFFER_OHMS}",
        f"Ca 3 0 {cap(loop.source_pole_hz)}",
        "E2 4 0 3 0 1",
        f"Rs 4 5 {repr(float(loop.source_ohms))}",
        f"Rin 5 6 {repr(float(loop.rin))}",
        f"Rz 6 7 {repr(float(loop.rz))}",
        f"Cint 7 8 {repr(float(loop.cint))}",
        f"E3 9 0 0 6 {repr(a0)}",
        f"R1 9 10 {BUFFER_OHMS}",
        f"C1 10 0 {cap(ota.gbw_hz / a0)}",
        "E4 11 0 10 0 1",
        f"R2 11 12 {BUFFER_OHMS}",
        f"C2 12 0 {cap(ota.p2_hz)}",
        "E5 8 0 12 0 1" if ota.output_ohms == 0 else "E5 15 0 12 0 1",
        f"Ro 8 13 {repr(float(loop.ro))}",
        f"Re 13 14 {repr(float(loop.electrode_ohms))}",
        f"Ce 13 14 {repr(float(loop.electrode_farads))}",
        f"Cb 14 0 {repr(float(loop.cbody))}",
    ]
    if ota.output_ohms:
        lines.append(f"Rout 15 8 {repr(float(ota.output_ohms))}")
    return "\n".join(lines)


@dataclass
class Solved:
    gain: complex
    zeros: list
    poles: list

    def at(self, hz):
        jw = 2j * math.pi * np.asarray(hz, dtype=float)
        value = self.gain * np.ones_like(jw)
        for zero in self.zeros:
            value = value * (jw - zero)
        for pole in self.poles:
            value = value / (jw - pole)
        return value

    def phase(self, hz):
        """Unwrapped from DC, where the loop gain is real and positive."""
        dc = self.at(0.0)
        if abs(dc.imag) > 1e-9 * abs(dc) or dc.real <= 0:
            raise LcapyError(f"the loop gain at DC is {dc}, not real and positive")
        jw = 2j * math.pi * hz
        turn = sum(np.angle((jw - zero) / -zero) for zero in self.zeros)
        turn -= sum(np.angle((jw - pole) / -pole) for pole in self.poles)
        return float(turn)


def _roots(poly):
    if poly.degree() < 1:
        return []
    return [complex(root) for root in poly.nroots(n=DIGITS, maxsteps=ROOT_STEPS)]


def solve(loop):
    from lcapy import Circuit

    circuit = Circuit(netlist(loop))
    # the integrator inverts, so the loop gain is minus the transfer from the sensed body to the body
    transfer = -circuit.transfer(1, 0, 14, 0)
    s = sympy.Symbol("s")
    expression = transfer.sympy.subs(transfer.var, s)
    top, bottom = sympy.fraction(sympy.together(sympy.nsimplify(expression, rational=True)))
    top, bottom = sympy.Poly(sympy.expand(top), s), sympy.Poly(sympy.expand(bottom), s)
    zeros, poles = _roots(top), _roots(bottom)
    if any(abs(root) == 0 for root in zeros + poles):
        raise LcapyError("a pole or zero at the origin: the lcapy model needs a finite OTA gain")
    gain = complex(sympy.N(top.LC() / bottom.LC(), DIGITS))
    return Solved(gain, zeros, poles), top, bottom


def crossovers(top, bottom):
    """Frequencies in Hz where |L(jw)| = 1, as roots of a real polynomial in w."""
    s, w = sympy.Symbol("s"), sympy.Symbol("w", real=True)

    def magnitude_squared(poly):
        value = sympy.expand(poly.as_expr().subs(s, sympy.I * w))
        real, imaginary = value.as_real_imag()
        return sympy.expand(real ** 2 + imaginary ** 2)

    poly = sympy.Poly(magnitude_squared(top) - magnitude_squared(bottom), w)
    found = []
    for root in poly.nroots(n=DIGITS, maxsteps=ROOT_STEPS):
        value = complex(root)
        if abs(value.imag) <= 1e-9 * abs(value) and value.real > 0:
            found.append(value.real / (2 * math.pi))
    return sorted(found)


@dataclass
class Figures:
    gain_50hz: float
    pm_deg: float
    crossover_hz: float


def least_margin(solved, found):
    """Phase margin and frequency of the crossover with the least margin."""
    if not found:
        raise LcapyError("the lcapy loop gain never crosses one")
    return min((180 + math.degrees(solved.phase(hz)), hz) for hz in found)


def figures(loop, mains_hz=50.0):
    solved, top, bottom = solve(loop)
    pm, hz = least_margin(solved, crossovers(top, bottom))
    return Figures(float(abs(solved.at(mains_hz))), pm, hz)
