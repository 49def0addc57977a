"""Loop model of the right-leg drive, in numpy.

The loop is broken at the body. The body voltage reaches VCM through the
front-end's averager (a pole behind an output resistance), VCM drives the
integrator through Rin, and the integrator's output drives the body
capacitance through Ro and the right-leg electrode. The loop gain is positive
at low frequency, so the phase margin is 180 degrees plus its phase at
crossover.
"""

from dataclasses import dataclass

import numpy as np

MAINS_HZ = 50.0
SCAN_HZ = (0.1, 1e9)
POINTS_PER_DECADE = 400
BISECTIONS = 60


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ota:
    """Two-pole OTA: DC gain, gain-bandwidth product, second pole and output resistance."""
    a0_db: float
    gbw_hz: float
    p2_hz: float
    output_ohms: float = 0.0

    def gain(self, s):
        a0 = 10 ** (self.a0_db / 20)
        p1 = 2 * np.pi * self.gbw_hz / a0
        p2 = 2 * np.pi * self.p2_hz
        return a0 / ((1 + s / p1) * (1 + s / p2))


@dataclass(frozen=True)
class Loop:
    rin: float
    cint: float
    rz: float
    ro: float
    cbody: float
    ota: Ota | None = None
    source_ohms: float = 0.0
    source_pole_hz: float | None = None
    electrode_ohms: float | None = None
    electrode_farads: float | None = None

    def __post_init__(self):
        for name in ("rin", "cint", "ro", "cbody"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, got {getattr(self, name)}")
        if self.rz < 0 or self.source_ohms < 0:
            raise LoopError("rz and the source resistance cannot be negative")
        if self.ota is not None and self.ota.output_ohms < 0:
            raise LoopError("the OTA's output resistance cannot be negative")
        if (self.electrode_ohms is None) != (self.electrode_farads is None):
            raise LoopError("the electrode needs both its resistance and its capacitance")

    def _paths(self, f):
        """The integrator from VCM to the OTA's output, the divider from there to the body, and the averager."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.source_ohms + self.rin
        feedback = self.rz + 1 / (s * self.cint)
        electrode = 0
        if self.electrode_ohms is not None:
            electrode = self.electrode_ohms / (1 + s * self.electrode_ohms * self.electrode_farads)
        body = 1 / (s * self.cbody)
        load = body + self.ro + electrode
        divider = body / load

        if self.ota is None:
            integrator = feedback / series
        elif self.ota.output_ohms == 0:
            a = self.ota.gain(s)
            integrator = a * feedback / (series + feedback + a * series)
        else:
            # the output resistance sits inside Cint's feedback, and Cint also feeds the summing node forward
            a = self.ota.gain(s)
            share_in, share_out = feedback / (series + feedback), series / (series + feedback)
            rout = self.ota.output_ohms
            integrator = share_in * (a / rout - 1 / feedback) / ((a * share_out + 1) / rout + (1 - share_out) / feedback + 1 / load)

        averager = 1 if self.source_pole_hz is None else 1 / (1 + s / (2 * np.pi * self.source_pole_hz))
        return integrator, divider, averager

    def forward(self, f):
        """From a source in series with VCM to the OTA's output, with Ro and the body as its load."""
        return self._paths(f)[0]

    def gain(self, f):
        integrator, divider, averager = self._paths(f)
        return integrator * divider * averager


@dataclass(frozen=True)
class Crossing:
    hz: float
    pm_deg: float


@dataclass(frozen=True)
class Margins:
    gain_50hz: float
    pm_deg: float
    crossover_hz: float
    crossings: tuple


def crossings(gain, low=SCAN_HZ[0], high=SCAN_HZ[1]):
    """Every frequency where the loop gain falls through or rises through one, with its phase margin."""
    decades = np.log10(high) - np.log10(low)
    f = np.logspace(np.log10(low), np.log10(high), int(decades * POINTS_PER_DECADE) + 1)
    values = gain(f)
    if not np.all(np.isfinite(values)):
        raise LoopError("the loop gain is not finite over the scan")
    if abs(values[0]) <= 1:
        raise LoopError(f"the loop gain is not above one at {low} Hz, so it has no crossover to judge")
    phase = np.unwrap(np.angle(values))
    above = np.abs(values) > 1
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        lo, hi = np.log10(f[index]), np.log10(f[index + 1])
        for _ in range(BISECTIONS):
            mid = (lo + hi) / 2
            if (abs(gain(10 ** mid)) > 1) == above[index]:
                lo = mid
            else:
                hi = mid
        hz = 10 ** ((lo + hi) / 2)
        # the bisected point's phase, unwrapped to lie beside the scan's
        angle = np.angle(gain(hz))
        angle += 2 * np.pi * np.round((phase[index] - angle) / (2 * np.pi))
        found.append(Crossing(hz, 180 + np.degrees(angle)))
    return found


def least_margin(found):
    """The crossing with the least phase margin."""
    if not found:
        raise LoopError("the loop gain never crosses one in the scan")
    return min(found, key=lambda crossing: crossing.pm_deg)


def margins(loop):
    found = crossings(loop.gain)
    least = least_margin(found)
    return Margins(float(abs(loop.gain(MAINS_HZ))), float(least.pm_deg), float(least.hz), tuple(found))
