"""ngspice runs against the SG13G2 models, one thread each."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from bhiko import models
from bhiko import tech as techmod

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def run(deck, kit=techmod.KIT):
    """Runs a deck in a scratch folder beside the kit's .spiceinit and returns what ngspice printed."""
    return run_writing(deck, (), kit)[0]


def run_writing(deck, names, kit=techmod.KIT):
    """Runs a deck as run() does, and also returns the text of each file it was to write in its folder."""
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.MULTILINE):
        raise SpiceError("the deck must run on one thread (set num_threads=1 in its control block)")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    init = techmod.kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"the kit has no ngspice set-up at {init}")

    written = {}
    with tempfile.TemporaryDirectory(prefix="bhiko-spice-") as work:
        shutil.copy(init, Path(work) / ".spiceinit")
        (Path(work) / "deck.sp").write_text(deck)
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                              env=dict(os.environ, PDK=kit))
        for name in names:
            path = Path(work) / name
            if path.is_file():
                written[name] = path.read_text()
    printed = done.stdout + done.stderr
    # ngspice can print an error and still exit 0
    errors = [line for line in printed.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        tail = "\n".join((errors or printed.splitlines())[-12:])
        raise SpiceError(f"ngspice failed (exit {done.returncode}):\n{tail}")
    missing = [name for name in names if name not in written]
    if missing:
        raise SpiceError(f"ngspice wrote no {', '.join(missing)}")
    return done.stdout, written


def values(printed, names):
    """The scalars that a deck printed as 'name = value', each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", printed, re.MULTILINE | re.IGNORECASE)
        if len(hits) != 1:
            raise SpiceError(f"ngspice printed {name} {len(hits)} times, expected once")
        if not re.fullmatch(_NUMBER, hits[0]):
            raise SpiceError(f"ngspice printed {name} = {hits[0]}, which is not a number")
        found[name] = float(hits[0])
    return found


def every_value(printed, names):
    """Each scalar that a deck printed as 'name = value', in order, for names that it may print more than once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", printed, re.MULTILINE | re.IGNORECASE)
        if not hits:
            raise SpiceError(f"ngspice printed no {name}")
        garbled = [hit for hit in hits if not re.fullmatch(_NUMBER, hit)]
        if garbled:
            raise SpiceError(f"ngspice printed {name} = {garbled[0]}, which is not a number")
        found[name] = [float(hit) for hit in hits]
    return found


def ohms(device, corner="typ", temp=models.TNOM):
    """A resistor cell's resistance at 1 V from PLUS to MINUS, from its own netlist, with every other port at 0."""
    _needs(device, ["PLUS", "MINUS"])
    nodes = " ".join("a" if port == "PLUS" else "0" for port in device.ports)
    deck = f"""* resistance of {device.name}
.lib cornerRES.lib {models.RES_CORNERS[corner]}
{device.spice}
V1 a 0 1
X1 {nodes} {device.name}
.control
set num_threads=1
option temp={temp}
op
let ohms = 1 / (-i(V1))
print ohms
.endc
.end
"""
    return values(run(deck), ["ohms"])["ohms"]


def _needs(device, ports):
    missing = [port for port in ports if port not in device.ports]
    if missing:
        raise SpiceError(f"{device.name} has no port {', '.join(missing)}")


def farads(device, amps, corner="typ", temp=models.TNOM, port="PLUS"):
    """The capacitance at one port of a capacitor cell, from the slope of its voltage under a constant
    current from 2 to 10 us, with every other port at 0."""
    _needs(device, [port])
    nodes = " ".join("top" if name == port else "0" for name in device.ports)
    deck = f"""* capacitance of {device.name}
.lib cornerCAP.lib {models.CAP_CORNERS[corner]}
{device.spice}
I1 0 top {amps}
X1 {nodes} {device.name}
.control
set num_threads=1
option temp={temp}
tran 10n 10u uic
meas tran v1 find v(top) at=2u
meas tran v2 find v(top) at=10u
let farads = {amps} * 8u / (v2 - v1)
print farads
.endc
.end
"""
    return values(run(deck), ["farads"])["farads"]


MOS_CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
MIRROR_PORTS = ["IN", "OUT", "VC", "VSS"]


def mirror_out(device, process="tt", temp=models.TNOM, vc=0.4, vout=0.6, amps=100e-9):
    """An NMOS mirror cell's output current, input voltage and small-signal output resistance at 1 Hz,
    with `amps` into IN and VC and OUT held."""
    if device.ports != MIRROR_PORTS:
        raise SpiceError(f"{device.name} has the ports {device.ports}, not the NMOS mirror's {MIRROR_PORTS}")
    if process not in MOS_CORNERS:
        raise SpiceError(f"unknown MOS corner {process!r}")
    deck = f"""* output current of {device.name}
.lib cornerMOSlv.lib {MOS_CORNERS[process]}
{device.spice}
VDD vdd 0 1.2
IIN vdd in {amps}
VOUT out 0 dc {vout} ac 1
VC vc 0 {vc}
X1 in out vc 0 {device.name}
.control
set num_threads=1
option temp={temp}
op
let iout = -i(VOUT)
let vin = v(in)
print iout vin
ac lin 1 1 1
let rout = 1 / mag(i(VOUT))
print rout
.endc
.end
"""
    return values(run(deck), ["iout", "vin", "rout"])
