"""Routing channels between array rows"""

from dataclasses import dataclass, field

from howsize.layout.draw import STRAP, VIA, VIA_SPACE, WIRE, nm, rect, via

PITCH = nm(0.6)
# a channel's first and last tracks keep this far from the rings beside it
MARGIN = nm(1.0)
# Metal4 columns of two nets closer than this must not overlap in height
SEPARATION = nm(0.6)
# columns run on Metal4 and straps on Metal2, both across the Metal3 tracks
COLUMN_LAYERS = ("Metal4", "Metal2")
# a track reaches at least this far, for the least Metal3 area (M3.d)
SHORTEST_TRACK = nm(0.5)


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """A point of a net on its track.

    `end` is the far end of the pin's Metal4 column above or below the channel, such as a trunk's end.
    A pin without an end only widens the track and, with `via`, lands a column from below that is
    drawn elsewhere. A column on Metal2 is a strap, which lands through Via2.
    """
    net: str
    x: int
    end: int = None
    via: bool = True
    layer: str = "Metal4"


@dataclass
class Channel:
    """Horizontal Metal3 tracks between two rows of arrays, one slot per net or shared group."""
    name: str
    pins: list = field(default_factory=list)
    shared: list = field(default_factory=list)
    guarded: set = field(default_factory=set)
    bottom: int = None
    tracks: dict = field(default_factory=dict)

    def add(self, net, x, end=None, via=True, layer="Metal4"):
        if layer not in COLUMN_LAYERS:
            allowed = " or ".join(COLUMN_LAYERS)
            raise ChannelError(f"channel {self.name}: a column of {net} runs on {layer}, not on {allowed}")
        self.pins.append(Pin(net, x, end, via, layer))

    def share(self, *nets):
        """Put `nets` on one slot; their spans must not overlap."""
        self.shared.append(tuple(nets))

    def guard(self, net):
        """Keep the slots on both sides of `net`'s slot free for shield lines."""
        self.guarded.add(net)

    def _groups(self):
        nets = list(dict.fromkeys(pin.net for pin in self.pins))
        groups = [group for group in self.shared if any(net in nets for net in group)]
        for net in nets:
            if not any(net in group for group in groups):
                groups.append((net,))
        return groups

    @property
    def slots(self):
        return len(self._groups()) + 2 * len(self.guarded)

    @property
    def height(self):
        return 2 * MARGIN + (self.slots - 1) * PITCH

    def order(self, bottom):
        """Slot of every group from the top down, so that no column from above meets one from below."""
        top = bottom + self.height
        groups = self._groups()
        index = {net: number for number, group in enumerate(groups) for net in group}
        above = [pin for pin in self.pins if pin.end is not None and pin.end > top]
        below = [pin for pin in self.pins if pin.end is not None and pin.end < bottom]
        below += [pin for pin in self.pins if pin.end is None and pin.via]

        # order every column from above over each other net's column from below that it would pass
        after = {number: set() for number in range(len(groups))}
        for high in above:
            for low in below:
                if index[high.net] != index[low.net] and abs(high.x - low.x) < SEPARATION:
                    after[index[high.net]].add(index[low.net])

        # Keep other nets' columns out of a guarded run, because its shield planes
        # would short them: a column from above lands over the run, one from below under it.
        for net in self.guarded:
            guarded = index[net]
            left, right = self.span(net)
            for pin in above + below:
                if index[pin.net] != guarded and left - SEPARATION < pin.x < right + SEPARATION:
                    if pin in above:
                        after[index[pin.net]].add(guarded)
                    else:
                        after[guarded].add(index[pin.net])
        ordered, placed = [], set()
        while len(ordered) < len(groups):
            ready = [number for number in range(len(groups))
                     if number not in placed and all(other in placed for other in self._before(number, after))]
            if not ready:
                raise ChannelError(f"channel {self.name}: columns from above and below cross in both orders")
            ordered.append(ready[0])
            placed.add(ready[0])
        return [groups[number] for number in ordered]

    @staticmethod
    def _before(number, after):
        return [other for other, lower in after.items() if number in lower]

    def route(self, cell, bottom):
        """Draw every track and column with the channel's lowest slot at `bottom` + MARGIN; returns {net: y}."""
        self.bottom = bottom
        slots = []
        for group in self.order(bottom):
            guarded = any(net in self.guarded for net in group)
            slots += [None, group, None] if guarded else [group]
        top_y = bottom + MARGIN + (len(slots) - 1) * PITCH
        for number, group in enumerate(slots):
            for net in group or ():
                self.tracks[net] = top_y - number * PITCH
        for group in (slot for slot in slots if slot):
            self._check_shared(group)

        for net, y in self.tracks.items():
            pins = [pin for pin in self.pins if pin.net == net]
            left, right = self.span(net)
            right = max(right, left + SHORTEST_TRACK)
            rect(cell, "Metal3", left, y - WIRE // 2, right, y + WIRE // 2)
            for pin in pins:
                strap = pin.layer == "Metal2"
                if pin.end is not None:
                    low, high = sorted((pin.end, y + (WIRE // 2 if pin.end < y else -WIRE // 2)))
                    width = STRAP if strap else WIRE
                    rect(cell, pin.layer, pin.x - width // 2, low, pin.x + width // 2, high)
                if pin.via:
                    via(cell, 2 if strap else 3, pin.x, y)
        return dict(self.tracks)

    def fits(self, bottom):
        """Whether the channel can be routed at `bottom`, with every via clear of its own net's others."""
        try:
            self.order(bottom)
        except ChannelError:
            return False
        # two columns of one net either meet exactly or keep a column's space apart
        for net in {pin.net for pin in self.pins}:
            xs = sorted({pin.x for pin in self.pins if pin.net == net and pin.via})
            if any(second - first < max(SEPARATION, VIA + VIA_SPACE) for first, second in zip(xs, xs[1:])):
                return False
        return True

    def _check_shared(self, group):
        spans = sorted((min(p.x for p in self.pins if p.net == net), max(p.x for p in self.pins if p.net == net), net)
                       for net in group if any(p.net == net for p in self.pins))
        for (_, first_end, first), (second_start, _, second) in zip(spans, spans[1:]):
            if second_start - first_end < WIRE + SEPARATION:
                raise ChannelError(f"channel {self.name}: {first} and {second} share a slot but overlap")

    def span(self, net):
        xs = [pin.x for pin in self.pins if pin.net == net]
        return min(xs) - WIRE // 2, max(xs) + WIRE // 2

    def lengths(self, net):
        """Metal3 and Metal4 lengths of `net`'s track and columns in this channel, in nm."""
        y = self.tracks[net]
        left, right = self.span(net)
        columns = sum(abs(pin.end - y) + WIRE // 2 for pin in self.pins if pin.net == net and pin.end is not None)
        return right - left, columns

    def match(self, cell, first, second, edges):
        """Lengthen the shorter of two partner nets, on each metal, to the other's length."""
        (first3, first4), (second3, second4) = self.lengths(first), self.lengths(second)
        if first3 != second3:
            self._lengthen(cell, first if first3 < second3 else second, abs(first3 - second3), edges)
        if first4 != second4:
            self._stub(cell, first if first4 < second4 else second, abs(first4 - second4))

    def _lengthen(self, cell, net, extra, edges):
        y = self.tracks[net]
        if any(self.tracks[other] == y for other in self.tracks if other != net):
            raise ChannelError(f"channel {self.name}: {net} shares its slot and can't be lengthened")
        left, right = self.span(net)
        if left - extra >= edges[0]:
            rect(cell, "Metal3", left - extra, y - WIRE // 2, left, y + WIRE // 2)
        elif right + extra <= edges[1]:
            rect(cell, "Metal3", right, y - WIRE // 2, right + extra, y + WIRE // 2)
        else:
            raise ChannelError(f"channel {self.name}: no room to lengthen {net} by {extra / 1000} um")

    def _stub(self, cell, net, extra):
        """A Metal4 stub past one of `net`'s vias, away from its column and clear of other columns."""
        y = self.tracks[net]
        top = self.bottom + self.height
        for pin in (pin for pin in self.pins if pin.net == net and pin.end is not None):
            low, high = (y - WIRE // 2 - extra, y - WIRE // 2) if pin.end > y else (y + WIRE // 2, y + WIRE // 2 + extra)
            if low < self.bottom or high > top:
                continue
            if not any(self._column_near(other, pin.x, low, high) for other in self.pins if other.net != net):
                rect(cell, "Metal4", pin.x - WIRE // 2, low, pin.x + WIRE // 2, high)
                return
        raise ChannelError(f"channel {self.name}: no room for a {extra / 1000} um stub on {net}")

    def _column_near(self, pin, x, low, high):
        if abs(pin.x - x) >= SEPARATION or not pin.via:
            return False
        y = self.tracks[pin.net]
        start, end = sorted((self.bottom if pin.end is None else pin.end, y))
        space = PITCH - WIRE
        return start - WIRE // 2 - space < high and low < end + WIRE // 2 + space
