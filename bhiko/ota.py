"""The integrator's OTA outside signoff: its ota bench, and a hand calculation from its operating point."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bhiko import bench, models, spec, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "rld_ota.spice"
TABLES = ROOT / "doc" / "ota_tables.rst"
HAND_CORNER = "slow_hot"

# one unit of each stack, from its source end to its drain end
STACKS = {
    "pair": ("nmos", ["xpairb_0.xm2", "xpairb_0.xm1"]),
    "load": ("pmos", [f"xloadb_0.xm{k}" for k in range(8, 0, -1)]),
    "source": ("pmos", [f"xsrc{k}_0.xm{j}" for k in range(1, 5) for j in (2, 1)]),
    "sink": ("nmos", [f"xsnk{k}_0.xm{j}" for k in range(1, 5) for j in (2, 1)]),
    "nout": ("nmos", ["xnout_0.xm2", "xnout_0.xm1"]),
    "pout": ("pmos", ["xmpout"]),
    "pc": ("pmos", ["xmpc"]),
    "nc": ("nmos", ["xmnc"]),
}
# the translinear loops' reference branches
BRANCHES = {"nb1": ("nmos", "xnb1.xm2"), "nb2": ("nmos", "xmnb2"), "pb1": ("pmos", "xmpb1"),
            "pb2": ("pmos", "xmpb2")}
PARAMETERS = ("gm", "gmb", "gds", "ids")

# bench against hand: dB apart, or a fraction of the bench's figure
TOLERANCES = {"dc_gain_db": ("db", 2.0), "gbw_khz": ("ratio", 0.05), "iq_ua": ("ratio", 0.20)}


class OtaError(RuntimeError):
    pass


def sizes(netlist):
    """The widths and unit counts the translinear loops need, read from the OTA's netlist."""
    def width(instance):
        found = re.search(rf"^{instance}\s.*\bw=([\d.]+)u\b", netlist, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise OtaError(f"the OTA's netlist has no {instance} with a width")
        return float(found.group(1))

    units = len(re.findall(r"^XNOUT\[\d+\]\s", netlist, re.MULTILINE))
    pair = len(re.findall(r"^XPAIRB\[\d+\]\s", netlist, re.MULTILINE))
    load = len(re.findall(r"^XLOADB\[\d+\]\s", netlist, re.MULTILINE))
    source = len(re.findall(r"^XSRC4\[\d+\]\s", netlist, re.MULTILINE))
    sink = len(re.findall(r"^XSNK4\[\d+\]\s", netlist, re.MULTILINE))
    cc = re.search(r"^XCC\s.*\bw=(\S+)\s+l=(\S+)", netlist, re.MULTILINE)
    if not (units and pair and load and source and sink and cc):
        raise OtaError("the OTA's netlist lacks the output, pair, load, source or sink units, or Cc")
    zero = re.search(r"^\.subckt rld_ota_rz\s.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    segments = re.findall(r"^XR\[\d+\]\s.*\brppd\s+w=(\S+)\s+l=(\S+)", zero.group(0) if zero else "",
                          re.MULTILINE)
    if not segments or len(set(segments)) != 1:
        raise OtaError("the OTA's netlist has no Rz subcircuit of equal rppd segments")
    return {"rz_segments": len(segments), "rz_w": float(segments[0][0]), "rz_l": float(segments[0][1]),
            "nout_units": units, "pair_units": pair, "load_units": load, "source_chains": source,
            "sink_chains": sink, "pout": width("XMPOUT"), "pb1": width("XMPB1"), "pc": width("XMPC"),
            "pb2": width("XMPB2"), "nc": width("XMNC"), "nb2": width("XMNB2"),
            "cc_w": float(cc.group(1)), "cc_l": float(cc.group(2))}


def _probe(kind, path):
    return f"@n.xdut.{path}.nsg13_lv_{kind}"


def op_deck(corner, netlist):
    """The OTA as a follower at VREF, printing each device's small-signal values."""
    # ngspice cannot probe a device whose instance path holds brackets
    flat = re.sub(r"^(X\w+)\[(\d+)\]", r"\1_\2", netlist, flags=re.MULTILINE)
    probes = [(kind, path) for kind, paths in STACKS.values() for path in paths]
    probes += list(BRANCHES.values())
    prints = "\n".join(f"print {_probe(kind, path)}[{name}]" for kind, path in probes for name in PARAMETERS)
    return f"""* rld_ota operating point for the hand calculation
{bench.header(corner)}{flat}
vdd vdd 0 {{vdd}}
iib vdd ibias 100n
vref ref 0 {{vdd/2}}
xdut ref out out ibias vdd 0 rld_ota
.nodeset v(out)={{vdd/2}}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def read_op(printed):
    """{path: {parameter: value}} from the op printout; every probe must be there once, as a number."""
    found = {}
    pattern = re.compile(r"^@n\.xdut\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
    for path, name, value in pattern.findall(printed):
        if not re.fullmatch(spice._NUMBER, value):
            raise OtaError(f"the op printout gives {path} {name} = {value}, which is not a number")
        if name in found.setdefault(path, {}):
            raise OtaError(f"the op printout gives {path} {name} twice")
        found[path][name] = float(value)
    wanted = [path for _, paths in STACKS.values() for path in paths] + [path for _, path in BRANCHES.values()]
    for path in wanted:
        missing = [name for name in PARAMETERS if name not in found.get(path, {})]
        if missing:
            raise OtaError(f"the op printout lacks {', '.join(missing)} of {path}")
    return found


def stack(devices):
    """Transconductance and output conductance of devices in series with one gate, bulk and source at AC ground."""
    count = len(devices)
    if count == 0:
        raise OtaError("a stack needs at least one device")

    def solve(gate, drain):
        # node 0 is the source end, node count the drain end
        if count == 1:
            inner = np.zeros(0)
        else:
            matrix = np.zeros((count - 1, count - 1))
            rhs = np.zeros(count - 1)
            for k in range(count - 1):
                # the current of device k equals that of device k + 1
                for j, sign in ((k, 1.0), (k + 1, -1.0)):
                    d = devices[j]
                    source, top = j, j + 1
                    rhs[k] -= sign * d["gm"] * gate
                    for node, weight in ((source, -(d["gm"] + d["gmb"] + d["gds"])), (top, d["gds"])):
                        if node == count:
                            rhs[k] -= sign * weight * drain
                        elif node > 0:
                            matrix[k, node - 1] += sign * weight
            inner = np.linalg.solve(matrix, rhs)
        nodes = np.concatenate(([0.0], inner, [drain]))
        first = devices[0]
        return first["gm"] * gate - (first["gm"] + first["gmb"]) * nodes[0] + first["gds"] * (nodes[1] - nodes[0])

    return solve(1.0, 0.0), solve(0.0, 1.0)


@dataclass(frozen=True)
class Hand:
    corner: str
    first_gain: float
    second_gain: float
    dc_gain_db: float
    gbw_khz: float
    zero_khz: float
    iq_ua: float


def crossing(gbw, zero):
    """Unity-gain frequency of gbw / f lifted by a zero at `zero`, either half-plane: |A| = gbw / f * sqrt(1 + (f / zero)^2)."""
    if not gbw > 0 or not zero > 0:
        raise OtaError(f"the hand GBW needs a positive GBW and zero, got {gbw} and {zero}")
    if gbw >= zero:
        raise OtaError(f"Rz's zero at {zero / 1e3:.1f} kHz lies below the pair's {gbw / 1e3:.1f} kHz, "
                       "so one pole and the zero cannot give the crossing")
    return gbw / math.sqrt(1 - (gbw / zero) ** 2)


def hand(op, size, corner):
    """DC gain from gm and gds of every stack in the gain path, GBW from the pair, Cc and Rz, Iq from the translinear loops."""
    reduced = {}
    for name, (_, paths) in STACKS.items():
        reduced[name] = stack([op[path] for path in paths])
    pc, nc = op["xmpc"], op["xmnc"]

    # B follows A through the floating control, loaded by the sink
    sink_gds = size["sink_chains"] * reduced["sink"][1]
    between = pc["gds"] + nc["gds"]
    follow = (pc["gm"] + pc["gmb"] + between) / (nc["gm"] + nc["gmb"] + between + sink_gds)

    pair_gm = size["pair_units"] * reduced["pair"][0]
    node_a = (size["pair_units"] * reduced["pair"][1] + size["load_units"] * reduced["load"][1]
              + size["source_chains"] * reduced["source"][1] + sink_gds * follow)
    first = pair_gm / node_a
    out_gm = reduced["pout"][0] + size["nout_units"] * reduced["nout"][0] * follow
    out_gds = reduced["pout"][1] + size["nout_units"] * reduced["nout"][1]
    second = out_gm / out_gds

    # the mirror's pole lies far below the crossover, so only the pair's direct half reaches A there
    passives = models.passives()
    cc = passives.cmim_farads(size["cc_w"], size["cc_l"], corner.cap, corner.temp)
    gbw = pair_gm / 2 / (2 * math.pi * cc)

    # Rz against 1 / gm2 places the zero, which lifts the crossing in either half-plane
    rz = size["rz_segments"] * passives.rppd_ohms(size["rz_w"], size["rz_l"], corner.res, corner.temp)
    apart = abs(rz - 1 / out_gm)
    zero = math.inf if apart == 0 else 1 / (2 * math.pi * cc * apart)
    lifted = crossing(gbw, zero)

    # weak inversion: Vgs(out) + Vgs(control) = Vgs(reference) + Vgs(its replica) on both sides
    nmos_side = (size["nout_units"] * abs(op["xnb1.xm2"]["ids"]) * abs(op["xmnb2"]["ids"])
                 * size["nc"] / size["nb2"])
    pmos_side = (size["pout"] / size["pb1"] * abs(op["xmpb1"]["ids"]) * abs(op["xmpb2"]["ids"])
                 * size["pc"] / size["pb2"])
    floating = abs(pc["ids"]) + abs(nc["ids"])
    iq = (nmos_side + pmos_side) / floating
    return Hand(corner.name, float(first), float(second), 20 * math.log10(first * second), float(lifted / 1e3),
                float(zero / 1e3), iq * 1e6)


def hand_at(corner, netlist_path=NETLIST):
    netlist = bench.read_deck(netlist_path, "OTA netlist")
    printed = spice.run(op_deck(corner, netlist))
    return hand(read_op(printed), sizes(netlist), corner)


@dataclass(frozen=True)
class Check:
    figure: str
    hand: float
    bench: float
    allowed: str
    passed: bool


def compare(by_hand, measured):
    """Each hand figure against the bench's, within its tolerance."""
    checks = []
    for figure, (kind, tolerance) in TOLERANCES.items():
        if figure not in measured:
            raise OtaError(f"the bench gave no {figure}")
        ours, theirs = getattr(by_hand, figure), measured[figure]
        if kind == "db":
            passed = abs(ours - theirs) <= tolerance
            allowed = f"{tolerance:g} dB"
        else:
            if not theirs > 0:
                raise OtaError(f"the bench gave {figure} = {theirs}, which cannot scale a tolerance")
            passed = abs(ours / theirs - 1) <= tolerance
            allowed = f"{tolerance:.0%}"
        checks.append(Check(figure, ours, theirs, allowed, passed))
    return checks


def report(benches, hands, checks):
    lines = [".. Generated by python -m bhiko.ota (make ota) from the ota bench and an op run. Do not edit.", ""]
    lines += [".. list-table:: The ota bench at each corner, without mismatch", "   :header-rows: 1", "",
              "   * - corner"] + [f"     - {name}" for name in bench.OTA_FIGURES]
    for corner, figures in benches.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {figures[name]:.4g}" for name in bench.OTA_FIGURES]
    lines += ["", ".. list-table:: Hand calculation from the operating point", "   :header-rows: 1", "",
              "   * - corner", "     - first stage", "     - second stage", "     - dc_gain_db", "     - gbw_khz",
              "     - zero_khz", "     - iq_ua"]
    for result in hands.values():
        lines += [f"   * - {result.corner}", f"     - {result.first_gain:.1f}", f"     - {result.second_gain:.1f}",
                  f"     - {result.dc_gain_db:.2f}", f"     - {result.gbw_khz:.1f}", f"     - {result.zero_khz:.1f}",
                  f"     - {result.iq_ua:.3f}"]
    lines += ["", f".. list-table:: Hand calculation against the bench at {HAND_CORNER}", "   :header-rows: 1", "",
              "   * - figure", "     - hand", "     - bench", "     - allowed", "     - within"]
    for check in checks:
        lines += [f"   * - {check.figure}", f"     - {check.hand:.4g}", f"     - {check.bench:.4g}",
                  f"     - {check.allowed}", f"     - {'yes' if check.passed else 'no'}"]
    gains = {name: figures["dc_gain_db"] for name, figures in benches.items()}
    noise = {name: figures["vn_uvrms"] for name, figures in benches.items()}
    low, gain = spec.worst(gains, "least")
    high, vn = spec.worst(noise, "greatest")
    lines += ["", f"The least DC gain is {gain:.2f} dB at {low}, and the most noise {vn:.3f} uVrms at {high}.", ""]
    return "\n".join(lines)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else TABLES
    corners = spec.corners()
    benches = {name: bench.run_ota(corner) for name, corner in corners.items()}
    hands = {name: hand_at(corner) for name, corner in corners.items()}
    checks = compare(hands[HAND_CORNER], benches[HAND_CORNER])
    text = report(benches, hands, checks)
    out.write_text(text)
    print(text)
    failed = [check.figure for check in checks if not check.passed]
    if failed:
        print(f"ota: hand calculation off the bench for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
