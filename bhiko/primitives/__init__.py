from bhiko.primitives.cap_array import cap_array
from bhiko.primitives.guard import driven_guard
from bhiko.primitives.mirror import cascode_mirror
from bhiko.primitives.pair import pair
from bhiko.primitives.res_string import res_string
from bhiko.primitives.tap_ring import tap_ring

__all__ = ["cap_array", "cascode_mirror", "driven_guard", "pair", "res_string", "tap_ring"]
