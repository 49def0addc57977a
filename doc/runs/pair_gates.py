"""The ota bench with two and with four 10 um gates in series per pair finger: .venv/bin/python doc/runs/pair_gates.py

Both pairs hold 4000 um2 of gate per side. The four-gate variant is the built
netlist with each pair unit stacked four high and half as many units.
"""

import re
import tempfile
from pathlib import Path

from bhiko import bench, spec

FOUR = """.subckt rld_ota_pair_unit D G S B
XM1 D G n1 B sg13_lv_nmos w=10u l=10u ng=1 m=1
XM2 n1 G n2 B sg13_lv_nmos w=10u l=10u ng=1 m=1
XM3 n2 G n3 B sg13_lv_nmos w=10u l=10u ng=1 m=1
XM4 n3 G S B sg13_lv_nmos w=10u l=10u ng=1 m=1
.ends"""


def four_gates(deck):
    deck = re.sub(r"\.subckt rld_ota_pair_unit D G S B\n.*?\.ends", FOUR, deck, flags=re.DOTALL)
    # keep units 0 to 9 of each side
    return re.sub(r"^XPAIR[AB]\[1\d\] .*\n", "", deck, flags=re.MULTILINE)


text = bench.OTA_BENCH.read_text()
with tempfile.TemporaryDirectory() as folder:
    variant = Path(folder) / "four.spice"
    variant.write_text(four_gates(text))
    if variant.read_text().count("XPAIRA[") != 10:
        raise SystemExit("pair_gates: the four-gate variant does not hold 10 units per side")
    print("corner     gates  " + "  ".join(f"{name:>10}" for name in bench.OTA_FIGURES))
    for name, corner in spec.corners().items():
        for gates, deck in ((2, bench.OTA_BENCH), (4, variant)):
            figures = bench.run_ota(corner, deck)
            print(f"{name:<10} {gates:5d}  " + "  ".join(f"{figures[key]:10.4g}" for key in bench.OTA_FIGURES))
