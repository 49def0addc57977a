"""Benches run outside signoff at one corner, the OTA's ota bench among them."""

from pathlib import Path

from bhiko import models, spice

ROOT = Path(__file__).resolve().parent.parent
OTA_BENCH = ROOT / "build" / "benches" / "rld_ota_tb.spice"
OTA_FIGURES = ("supply_ua", "iq_ua", "pm_deg", "dc_gain_db", "gbw_khz", "rout_kohm", "vn_uvrms")
EXTRACTED_OTA = ROOT / "build" / "extracted" / "rld_ota.spice"
# xschem writes the OTA's subcircuits after this line of a bench
SUBCIRCUITS = "* expanding   symbol:  rld_ota.sym"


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


def with_netlist(text, netlist):
    """A bench's deck with the OTA's subcircuits from xschem swapped for another netlist of rld_ota."""
    if SUBCIRCUITS not in text:
        raise BenchError("the bench holds no subcircuits of rld_ota to swap")
    if ".subckt rld_ota " not in netlist.lower():
        raise BenchError("the netlist holds no subcircuit rld_ota")
    return text[:text.index(SUBCIRCUITS)] + netlist + "\n.end\n"


def run(deck, corner, figures, what, netlist=None):
    """A netlisted bench's figures at one corner, without mismatch, on another OTA netlist if one is given."""
    text = read_deck(deck, what)
    if netlist is not None:
        text = with_netlist(text, read_deck(netlist, "OTA netlist"))
    title, _, body = text.partition("\n")
    printed = spice.run(f"{title}\n{header(corner)}{body}")
    try:
        return spice.values(printed, figures)
    except spice.SpiceError as err:
        raise BenchError(f"the {what} at {corner.name}: {err}") from None


def run_ota(corner, deck=OTA_BENCH, netlist=None):
    return run(deck, corner, OTA_FIGURES, "ota bench", netlist)
