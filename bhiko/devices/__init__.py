from bhiko.devices.base import Device, RangeError, RequestError
from bhiko.devices.cmim import cmim
from bhiko.devices.mos import nmos, pmos
from bhiko.devices.rppd import rppd

__all__ = ["Device", "RangeError", "RequestError", "cmim", "nmos", "pmos", "rppd"]
