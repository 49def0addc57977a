from bhiko.primitives.mirror import cascode_mirror
from bhiko.primitives.pair import pair

__all__ = ["cascode_mirror", "pair"]
