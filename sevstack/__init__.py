"""Series stacks, interdigitated pairs and guard rings of kit segments."""

from .kit import KitError
from .pair import Pair, Single
from .ring import GuardRing
from .stack import Stack
from .tiler import Tiler

__all__ = ['GuardRing', 'KitError', 'Pair', 'Single', 'Stack', 'Tiler']
