"""The ota bench on the extracted OTA with groups of its wiring capacitors left out: .venv/bin/python doc/runs/ota_parasitics.py [CORNER ...]

Needs make netlists and signoff extract signoff/rld_integrator.toml rld_ota. A
group is left out by deleting every capacitor of the extracted netlist that
touches one of its nets, so the change in GBW and margin is that group's cost.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from bhiko import bench, spec, spice

FIGURES = ("gbw_khz", "pm_deg")
EVERY = "every"
GROUPS = [
    ("nothing", set()),
    ("every capacitor", EVERY),
    ("on a", {"a"}),
    ("on b", {"b"}),
    ("on d1", {"d1"}),
    ("on OUT", {"OUT"}),
    ("on tail", {"tail"}),
    ("on INN and INP", {"INN", "INP"}),
    ("on the bias nets", {"IBIAS", "vbn", "vbp", "pref"}),
]


def without(netlist, nets):
    """The netlist with every capacitor left out that touches one of nets, or every capacitor for EVERY."""
    kept = []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and len(fields) >= 4:
            if nets == EVERY or set(fields[1:3]) & nets:
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def run(corner, nets):
    deck = bench.with_netlist(bench.read_deck(bench.OTA_BENCH, "ota bench"),
                              without(bench.read_deck(bench.EXTRACTED_OTA, "extracted OTA"), nets))
    title, _, body = deck.partition("\n")
    return spice.values(spice.run(f"{title}\n{bench.header(corner)}{body}"), FIGURES)


def main(argv):
    corners = spec.corners()
    names = argv[1:] or ["slow_hot", "fast_cold"]
    unknown = [name for name in names if name not in corners]
    if unknown:
        print(f"ota_parasitics: no corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    jobs = [(name, label, nets) for name in names for label, nets in GROUPS]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: run(corners[job[0]], job[2]), jobs))
    print(f"{'corner':10} {'capacitors left out':22} {'gbw_khz':>8} {'pm_deg':>7}")
    for (name, label, _), figures in zip(jobs, results):
        print(f"{name:10} {label:22} {figures['gbw_khz']:8.1f} {figures['pm_deg']:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
