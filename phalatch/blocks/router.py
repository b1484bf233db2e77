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
    def __init__(self, step=0.05, limit=None, outer=()):
        self.segments = []
        self.spines = []
        self.step = step
        self.limit = limit          # spines stay at x <= limit where set
        self.outer = set(outer)     # nets whose spines go as far left as they can, not to the middle

    def add(self, net, box):
        self.segments.append(Segment(net, box))

    def _free(self, net, x, low, high):
        """No spine within spacing, except one of the same net on the same line, which merges."""
        trial = Spine(net, x, low, high).box().enlarged(geo.SPINE_SPACE, geo.SPINE_SPACE)
        return all((spine.net == net and abs(spine.x - x) < 1e-6) or not trial.overlaps(spine.box())
                   for spine in self.spines)

    def _candidates(self, left, right, net=None):
        left, right = left + VIA_END, right - VIA_END
        if self.limit is not None:
            right = min(right, self.limit)
        if right < left:
            return []
        count = int((right - left) / self.step)
        points = [geo.snap(left + index * self.step) for index in range(count + 1)]
        if net in self.outer:
            return points
        middle = (left + right) / 2
        return sorted(points, key=lambda x: (abs(x - middle), x))

    def _join(self, segment, target):
        low, high = sorted((segment.y, target.y))
        left = max(segment.box.left, target.box.left)
        right = min(segment.box.right, target.box.right)

        # reuse a spine of the same net where one passes over both
        for spine in self.spines:
            if spine.net == segment.net and left + VIA_END <= spine.x <= right - VIA_END \
                    and (self.limit is None or spine.x <= self.limit):
                new_low, new_high = min(spine.low, low), max(spine.high, high)
                if self._free(segment.net, spine.x, new_low, new_high):
                    spine.low, spine.high = new_low, new_high
                    spine.vias += [segment.y, target.y]
                    return True

        for x in self._candidates(left, right, segment.net):
            if self._free(segment.net, x, low, high):
                self.spines.append(Spine(segment.net, x, low, high, [segment.y, target.y]))
                return True
        return False

    def route(self, order=None):
        """Route every net, in the given order or by name."""
        nets = sorted({segment.net for segment in self.segments}) if order is None else order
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


def route_mirrored(segments, order, twins, keepout, axis_nets=(), outer=()):
    """Route the left half (x < 0) and mirror every spine onto the right half.

    segments are (net, box) pairs of both halves; a segment that crosses the axis is routed on its left
    part. twins maps each left net to its right twin; common nets map to themselves. Spines keep
    keepout away from the axis, except that each of axis_nets gets one spine on the axis itself.
    """
    router = Router(limit=-keepout, outer=outer)
    for net in axis_nets:
        crossing = [box for name, box in segments if name == net and box.left + VIA_END <= 0 <= box.right - VIA_END]
        if len(crossing) < 2:
            raise RoutingError(f"net {net}: fewer than two tracks cross the axis")
        levels = sorted(box.center().y for box in crossing)
        router.spines.append(Spine(net, 0.0, levels[0], levels[-1], levels))
    for net, box in segments:
        if box.right <= 0:
            router.add(net, box)
        elif box.left < 0:
            router.add(net, geo.dbox(box.left, box.bottom, min(box.right, 0.0), box.top))
    router.route(order)
    for spine in [spine for spine in router.spines if spine.x != 0.0]:
        twin = twins.get(spine.net, spine.net)
        router.spines.append(Spine(twin, -spine.x, spine.low, spine.high, list(spine.vias)))
    return router
