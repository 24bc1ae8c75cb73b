"""Series stacks, interdigitated pairs, mirrors and guard rings of kit segments."""

from .kit import KitError
from .mirror import Mirror
from .pair import Pair, Single
from .ring import GuardRing
from .stack import Stack
from .tiler import Subcell, Tiler

__all__ = ['GuardRing', 'KitError', 'Mirror', 'Pair', 'Single', 'Stack', 'Subcell', 'Tiler']
