"""Joins the Metal2 tracks of one net with Metal3 spines and Via2."""

from dataclasses import dataclass, field

import klayout.db as kdb

from phalatch.prims import geometry as geo

VIA_END = 0.15            # Via2 centre to the end of a track: 0.095 + 0.05 endcap
SPINE_END = geo.VIA / 2 + 0.05


class RoutingError(RuntimeError):
    pass


@dataclass
class Segment:
    net: str
    box: kdb.DBox

    @property
    def y(self):
        return self.box.center().y


@dataclass
class Spine:
    net: str
    x: float
    low: float
    high: float
    vias: list = field(default_factory=list)

    def box(self):
        half = geo.SPINE_WIDTH / 2
        return geo.dbox(self.x - half, self.low - SPINE_END, self.x + half, self.high + SPINE_END)


class Router:
    def __init__(self, step=0.05, axis=0.0):
        self.segments = []
        self.spines = []
        self.step = step
        self.axis = axis
        self.partners = {}

    def add(self, net, box):
        self.segments.append(Segment(net, box))

    def _free(self, net, x, low, high):
        trial = Spine(net, x, low, high).box().enlarged(geo.SPINE_SPACE, geo.SPINE_SPACE)
        return all(spine.net == net or not trial.overlaps(spine.box()) for spine in self.spines)

    def _candidates(self, net, left, right):
        left, right = left + VIA_END, right - VIA_END
        if right < left:
            return []
        count = int((right - left) / self.step)
        points = [geo.snap(left + index * self.step) for index in range(count + 1)]

        # a net with a mirror partner tries the partner's spines reflected about the axis first
        mirrored = [2 * self.axis - spine.x for spine in self.spines if spine.net == self.partners.get(net)]
        targets = mirrored or [(left + right) / 2]
        return sorted(points, key=lambda x: (min(abs(x - target) for target in targets), x))

    def _join(self, segment, target):
        low, high = sorted((segment.y, target.y))
        left = max(segment.box.left, target.box.left)
        right = min(segment.box.right, target.box.right)

        # reuse a spine of the same net where one passes over both
        for spine in self.spines:
            if spine.net == segment.net and left + VIA_END <= spine.x <= right - VIA_END:
                new_low, new_high = min(spine.low, low), max(spine.high, high)
                if self._free(segment.net, spine.x, new_low, new_high):
                    spine.low, spine.high = new_low, new_high
                    spine.vias += [segment.y, target.y]
                    return True

        for x in self._candidates(segment.net, left, right):
            if self._free(segment.net, x, low, high):
                self.spines.append(Spine(segment.net, x, low, high, [segment.y, target.y]))
                return True
        return False

    def route(self, order=None, mirrors=None):
        """Route every net; mirrors maps a net to a partner routed before it."""
        self.partners = dict(mirrors or {})
        nets = order or sorted({segment.net for segment in self.segments})
        for net in nets:
            pieces = [segment for segment in self.segments if segment.net == net]
            if not pieces:
                raise RoutingError(f"net {net} has no track to route")
            pieces.sort(key=lambda segment: (-segment.box.width(), segment.y))
            joined, waiting = [pieces[0]], pieces[1:]
            while waiting:
                waiting.sort(key=lambda segment: min(abs(segment.y - other.y) for other in joined))
                for segment in waiting:
                    targets = sorted(joined, key=lambda other: abs(segment.y - other.y))
                    if any(self._join(segment, target) for target in targets):
                        joined.append(segment)
                        waiting.remove(segment)
                        break
                else:
                    stuck = ", ".join(f"y={segment.y:.3f}" for segment in waiting)
                    raise RoutingError(f"net {net}: no free Metal3 spine reaches the tracks at {stuck}")

    def draw(self, canvas):
        for spine in self.spines:
            box = spine.box()
            canvas.box("Metal3", box.left, box.bottom, box.right, box.top)
            for y in sorted(set(spine.vias)):
                canvas.via2(spine.x, y)

    def spine_of(self, net):
        for spine in self.spines:
            if spine.net == net:
                return spine
        return None
