"""The ota bench at the corner crossings outside CI: .venv/bin/python doc/runs/ota_crossings.py"""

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

print("corner                   " + "  ".join(f"{name:>10}" for name in bench.OTA_FIGURES))
for corner in CROSSINGS:
    figures = bench.run_ota(corner)
    print(f"{corner.name:<24} " + "  ".join(f"{figures[name]:10.4g}" for name in bench.OTA_FIGURES))
