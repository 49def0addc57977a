"""Benches run outside signoff at one corner, the OTA's ota bench among them."""

from pathlib import Path

from bhiko import models, spice

ROOT = Path(__file__).resolve().parent.parent
OTA_BENCH = ROOT / "build" / "benches" / "rld_ota_tb.spice"
OTA_FIGURES = ("supply_ua", "iq_ua", "pm_deg", "dc_gain_db", "gbw_khz", "rout_kohm", "vn_uvrms")
EXTRACTED_OTA = ROOT / "build" / "extracted" / "rld_ota.spice"
# xschem writes a cell's subcircuits, and those it calls, after this line of a bench
EXPANDING = "* expanding   symbol:  {cell}.sym"
SUBCIRCUITS = EXPANDING.format(cell="rld_ota")


class BenchError(RuntimeError):
    pass


def header(corner, seed=None):
    """Models, supply and temperature of one corner, as signoff gives them to a deck. With a seed, the
    models draw their mismatch from it, as in signoff's sample of that number."""
    if corner.process not in models.MOS_CORNERS:
        raise BenchError(f"no MOS corner for process {corner.process!r}")
    if corner.res not in models.RES_CORNERS or corner.cap not in models.CAP_CORNERS:
        raise BenchError(f"no passive corner res {corner.res!r} with cap {corner.cap!r}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"a mismatch seed must be a whole number from 1, got {seed!r}")
    mismatch = "" if seed is None else "_mismatch"
    return (f".lib cornerMOSlv.lib {models.MOS_CORNERS[corner.process]}{mismatch}\n"
            f".lib cornerRES.lib {models.RES_CORNERS[corner.res]}{mismatch}\n"
            f".lib cornerCAP.lib {models.CAP_CORNERS[corner.cap]}{mismatch}\n"
            + ("" if seed is None else f".option seed={seed}\n")
            + f".param vdd={corner.vdd}\n"
            f".temp {corner.temp}\n")


def read_deck(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}: run make netlists")
    return path.read_text()


def with_netlist(text, netlist, cell="rld_ota"):
    """A bench's deck with a cell's subcircuits from xschem swapped for another netlist of that cell."""
    marker = EXPANDING.format(cell=cell)
    if marker not in text:
        raise BenchError(f"the bench holds no subcircuits of {cell} to swap")
    if f".subckt {cell} " not in netlist.lower():
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return text[:text.index(marker)] + netlist + "\n.end\n"


def printed(deck, corner, what, netlist=None, cell="rld_ota", seed=None):
    """What a netlisted bench prints at one corner, on another netlist of its cell if one is given."""
    text = read_deck(deck, what)
    if netlist is not None:
        text = with_netlist(text, read_deck(netlist, f"{cell} netlist"), cell)
    title, _, body = text.partition("\n")
    try:
        return spice.run(f"{title}\n{header(corner, seed)}{body}")
    except spice.SpiceError as err:
        raise BenchError(f"the {what} at {corner.name}: {err}") from None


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
