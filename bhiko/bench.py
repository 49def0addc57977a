"""Benches run outside signoff at one corner, the OTA's ota bench among them."""

from pathlib import Path

from bhiko import models, spice

ROOT = Path(__file__).resolve().parent.parent
OTA_BENCH = ROOT / "build" / "benches" / "rld_ota_tb.spice"
OTA_FIGURES = ("supply_ua", "iq_ua", "pm_deg", "dc_gain_db", "gbw_khz", "rout_kohm", "vn_uvrms")


class BenchError(RuntimeError):
    pass


def header(corner):
    """Models, supply and temperature of one corner, as signoff gives them to a deck."""
    if corner.process not in models.MOS_CORNERS:
        raise BenchError(f"no MOS corner for process {corner.process!r}")
    return (f".lib cornerMOSlv.lib {models.MOS_CORNERS[corner.process]}\n"
            f".lib cornerRES.lib {models.RES_CORNERS[corner.res]}\n"
            f".lib cornerCAP.lib {models.CAP_CORNERS[corner.cap]}\n"
            f".param vdd={corner.vdd}\n"
            f".temp {corner.temp}\n")


def read_deck(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}: run make netlists")
    return path.read_text()


def run(deck, corner, figures, what):
    """A netlisted bench's figures at one corner, without mismatch."""
    text = read_deck(deck, what)
    title, _, body = text.partition("\n")
    printed = spice.run(f"{title}\n{header(corner)}{body}")
    try:
        return spice.values(printed, figures)
    except spice.SpiceError as err:
        raise BenchError(f"the {what} at {corner.name}: {err}") from None


def run_ota(corner, deck=OTA_BENCH):
    return run(deck, corner, OTA_FIGURES, "ota bench")
