from bhiko.devices.base import Device, RangeError, RequestError
from bhiko.devices.mos import nmos, pmos

__all__ = ["Device", "RangeError", "RequestError", "nmos", "pmos"]
