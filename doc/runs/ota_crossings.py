"""The ota bench at the corner crossings outside CI: .venv/bin/python doc/runs/ota_crossings.py [extracted]

With extracted, the OTA is signoff's extracted netlist (signoff extract signoff/rld_integrator.toml rld_ota).
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from bhiko import bench
from bhiko.spec import Corner

CROSSINGS = (
    Corner("fast_hot_low", "ff", 1.08, 85, "typ", "typ"),
    Corner("fast_hot_high", "ff", 1.32, 85, "typ", "typ"),
    Corner("slow_hot_passives_low", "ss", 1.08, 85, "bcs", "bcs"),
    Corner("slow_cold_passives_low", "ss", 1.08, -40, "bcs", "bcs"),
    Corner("fast_cold_passives_high", "ff", 1.32, -40, "wcs", "wcs"),
    Corner("sf_typical", "sf", 1.2, 27, "typ", "typ"),
    Corner("fs_typical", "fs", 1.2, 27, "typ", "typ"),
)

if sys.argv[1:] not in ([], ["extracted"]):
    sys.exit("ota_crossings: the only argument is extracted")
netlist = bench.EXTRACTED_OTA if sys.argv[1:] else None
with ThreadPoolExecutor(2) as pool:
    results = list(pool.map(lambda corner: bench.run_ota(corner, netlist=netlist), CROSSINGS))
print("corner                   " + "  ".join(f"{name:>10}" for name in bench.OTA_FIGURES))
for corner, figures in zip(CROSSINGS, results):
    print(f"{corner.name:<24} " + "  ".join(f"{figures[name]:10.4g}" for name in bench.OTA_FIGURES))
