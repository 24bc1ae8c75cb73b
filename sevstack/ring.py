"""Guard rings of contacted tie diffusion and Metal1."""

from .kit import Fixed, KitError, check_net, shown
from .route import ACTIV, METAL1, NWELL, PSD, TGO

RING_WIDTH = 600
WELL_MARGIN = 620       # NW.e1: tie in thick oxide
SURROUNDS = {'nwell_tie': 'p', 'ptap': 'n'}   # polarity of the array inside each kind


class GuardRing(Fixed):
    kinds = tuple(SURROUNDS)

    def __init__(self, kind, net=None):
        if not isinstance(kind, str) or kind not in self.kinds:
            raise KitError(f'guard ring kind {shown(kind)} is unknown; use one of {", ".join(self.kinds)}')
        if net is not None:
            check_net(net, 'guard ring net')
        self.kind = kind
        self.net = net
        self._made = True

    def draw(self, drawing, x1, y1, x2, y2, thick_oxide=True):
        """Ring whose active starts at the inner box (x1, y1, x2, y2); returns the outer box."""
        w = RING_WIDTH
        sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
                 (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
        for side in sides:
            drawing.box(ACTIV, *side)
            drawing.box(METAL1, *side)
        for left, bottom, right, top in sides[:2]:
            drawing.contacts(left + 220, bottom, right - 220, top)
        for left, bottom, right, top in sides[2:]:
            drawing.contacts(left, bottom + 220, right, top - 220)
        outer = (x1 - w - WELL_MARGIN, y1 - w - WELL_MARGIN, x2 + w + WELL_MARGIN, y2 + w + WELL_MARGIN)
        if self.kind == 'nwell_tie':
            drawing.box(NWELL, *outer)
        else:
            for side in sides:
                left, bottom, right, top = side
                drawing.box(PSD, left - 180, bottom - 180, right + 180, top + 180)
        if thick_oxide:
            drawing.box(TGO, *outer)
        return outer
