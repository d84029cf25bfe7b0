import dataclasses

from longleaf.cells import common
from longleaf.cells.row import TRACK, TRACK_PITCH
from longleaf.tech import rule

# met2 tracks along the channel, as wide as a via2's landing, and met3 stubs across it
STUB = rule("via2.1a") + 2 * rule("via2.5")
STUB_SPACE = rule("met3.2")
# centres of two stubs of different nets this close collide
REACH = STUB + STUB_SPACE
EDGE = 300
STEP = 10


@dataclasses.dataclass(frozen=True)
class Pin:
    """A shape of a net that a stub may land on anywhere along it: (left, bottom, right, top) in nm."""

    net: str
    box: tuple
    layer: str = "met1"
    # where only some places along the pin take a via landing, their x
    xs: tuple = ()

    @property
    def centre(self):
        return (self.box[1] + self.box[3]) // 2

    def candidates(self):
        """Every x that a stub's centre may take on this pin."""
        left, right = self.span()
        return list(self.xs) or list(range(left, right + 1, STEP))

    def span(self):
        """Least and greatest x of a stub's centre on this pin."""
        half = 0 if self.box[2] - self.box[0] < STUB else STUB // 2
        left = _up(self.box[0] + half)
        right = self.box[2] - half
        right -= right % STEP
        if right < left:
            left = right = _up((self.box[0] + self.box[2]) // 2 - STEP // 2)
        return left, right


@dataclasses.dataclass(frozen=True)
class Keepout:
    """An area that met3 of every net but net keeps clear of by space."""

    box: tuple
    space: int
    net: str = None


def _up(value):
    return -(-value // STEP) * STEP


class Blocked(ValueError):
    """A stub that found no place: its net, whether its pin lies above, and the nets in its way with theirs."""

    def __init__(self, message, net, above, blockers, pin=None):
        super().__init__(message)
        self.pin = pin
        self.net = net
        self.above = above
        self.blockers = blockers

    def constraints(self):
        """(higher, lower) pairs of nets that put the stub's track clear of the stubs from the other side."""
        pairs = set()
        for other, above in self.blockers:
            if other != self.net and above != self.above:
                pairs.add((self.net, other) if self.above else (other, self.net))
        return pairs


def order(pins, bottom, top, constraints=()):
    """Nets from the lowest track up, None for a track left empty.

    Nets with pins only below the channel come first and those only above last. A net whose pin above
    cannot move clear of another net's pin below gets the higher track, and not the next one, because
    the via landings of two neighbouring tracks lie under met3.2 apart. constraints adds (higher, lower)
    pairs that an earlier attempt found.
    """
    below = {pin.net for pin in pins if pin.centre < bottom}
    above = {pin.net for pin in pins if pin.centre > top}
    both = below & above
    higher = {net: set() for net in below | above}
    for upper in pins:
        for lower in pins:
            if upper.centre > top and lower.centre < bottom and upper.net != lower.net:
                (a, b), (c, d) = _ends(upper), _ends(lower)
                if max(abs(b - c), abs(d - a)) < REACH:
                    higher[upper.net].add(lower.net)
    for upper, lower in constraints:
        if upper in higher and lower in higher:
            higher[upper].add(lower)
    middle = []
    waiting = sorted(both)
    while waiting:
        ready = [net for net in waiting if not (higher[net] & set(waiting) - {net})]
        if not ready:
            raise ValueError(f"the pins of {', '.join(waiting)} cross, so no order of their tracks keeps them apart")
        middle.append(ready[0])
        waiting.remove(ready[0])
    nets = sorted(below - both) + middle + sorted(above - both)
    spaced = []
    for net in nets:
        if spaced and spaced[-1] in higher[net]:
            spaced.append(None)
        spaced.append(net)
    return spaced


def _ends(pin):
    return (min(pin.xs), max(pin.xs)) if pin.xs else pin.span()


def height(count):
    """The channel's height for count tracks."""
    return 2 * EDGE + count * TRACK_PITCH - rule("met2.2")


class Channel:
    """Met2 tracks between y = bottom and y = top, one for each net, and a met3 stub from every pin to its track."""

    def __init__(self, pins, bottom, top, keepouts=(), constraints=()):
        self.pins = list(pins)
        self.bottom = bottom
        self.top = top
        nets = order(self.pins, bottom, top, constraints)
        if height(len(nets)) > top - bottom:
            raise ValueError(f"{len(nets)} tracks need a channel of {height(len(nets))} nm, not {top - bottom}")
        for pin in self.pins:
            if bottom <= pin.centre <= top:
                raise ValueError(f"a pin of {pin.net} lies inside the channel")
        first = bottom + EDGE + TRACK // 2
        self.tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(nets) if net is not None}
        self.keepouts = list(keepouts)
        self.stubs = []

    def route(self):
        """Place a stub for every pin, the most constrained pins first; returns (net, x, pin).

        A pin that finds no place for stubs from its own side of the channel goes first in the next attempt.
        One that meets stubs from the other side is left to a new order of the tracks (Blocked.constraints).
        One that goes first and still meets a stub of its own net shares that stub's place where both reach one.
        """
        self._reach = {}
        for pin in self.pins:
            low, high = _ends(pin)
            self._reach.setdefault(pin.net, []).append((low, high))
        ordered = sorted(self.pins, key=lambda pin: (len(pin.candidates()), pin.box, pin.net))
        first = []
        self._shared = {}
        while True:
            self.stubs = []
            placed = []
            try:
                for pin in first + [pin for pin in ordered if pin not in first]:
                    x = self._place(pin)
                    placed.append((pin.net, x, pin))
                    self.stubs.append((pin.net, self._stub(pin, x)))
                return placed
            except Blocked as blocked:
                if blocked.constraints():
                    raise
                if blocked.pin not in first:
                    first.insert(0, blocked.pin)
                elif not self._share(blocked.pin, placed):
                    raise

    def _share(self, pin, placed):
        """Give pin and a placed pin of its net, whose stub lies within via2 spacing of it, one common place.

        The place is the one that both reach nearest the placed stub. False where none is near, or the two
        reach no common place, or pin had a common place already.
        """
        if pin in self._shared:
            return False
        own = set(pin.candidates())
        left, right = pin.span()
        for net, x, other in placed:
            if net != pin.net or not left - REACH < x < right + REACH:
                continue
            common = own & set(other.candidates())
            if common:
                place = min(common, key=lambda candidate: (abs(candidate - x), candidate))
                self._shared[pin] = self._shared[other] = place
                return True
        return False

    def _stub(self, pin, x):
        track = self.tracks[pin.net]
        low, high = sorted((pin.centre, track))
        return (x - STUB // 2, low - STUB // 2, x + STUB // 2, high + STUB // 2)

    def _blocking(self, net, box):
        """The first net whose met3 lies too close to a stub of net in box, or None."""
        for other, stub in self.stubs:
            above = stub[3] > self.top
            # met3 of one net keeps met3.2 too, unless the two stubs share heights, where a bridge joins them
            if _near(stub, box, STUB_SPACE) and (other != net or _bridge(stub, box) is None):
                return other, above
            # two stubs of one net share their track's via2 or keep via2.2 between them
            shift = abs((stub[0] + stub[2]) - (box[0] + box[2])) // 2
            if other == net and 0 < shift < rule("via2.1a") + rule("via2.2"):
                return other, above
        for keepout in self.keepouts:
            if keepout.net != net and _near(keepout.box, box, keepout.space):
                return keepout.net or "a keepout", None
        return None

    def _crowding(self, pin, x):
        """How many pins of other nets lie within a stub's reach of x, and so may need that place."""
        return sum(low - REACH < x < high + REACH for net, ends in self._reach.items() if net != pin.net
                   for low, high in ends)

    def _place(self, pin):
        left, right = pin.span()
        middle = _up((left + right) // 2)
        # the middle of the pin first, unless another net's pin needs that place
        candidates = sorted(pin.candidates(), key=lambda x: (self._crowding(pin, x), abs(x - middle), x))
        if pin in self._shared:
            candidates.insert(0, self._shared[pin])
        blocking = set()
        for x in candidates:
            other = self._blocking(pin.net, self._stub(pin, x))
            if other is None:
                return x
            blocking.add(other)
        raise Blocked(f"no stub of {pin.net} from {pin.box} reaches its track clear of "
                      f"{', '.join(sorted({net for net, _ in blocking}))}", pin.net, pin.centre > self.top, blocking,
                      pin)

    def draw(self, shapes, placed, ends=None):
        """The stubs, vias and tracks; ends maps a net to the x to which its track runs, for a port."""
        ends = ends or {}
        reach = {}
        for net, x, pin in placed:
            track = self.tracks[net]
            shapes.rect("met3", *self._stub(pin, x))
            common.via2(shapes, x, track)
            if pin.layer == "met1":
                common.via1(shapes, x, pin.centre)
            if pin.layer in ("met1", "met2"):
                common.via2(shapes, x, pin.centre)
            reach.setdefault(net, []).append(x)
        for index, (net, stub) in enumerate(self.stubs):
            for other, later in self.stubs[index + 1:]:
                if other == net and _near(stub, later, STUB_SPACE):
                    shapes.rect("met3", *_bridge(stub, later))
        for net, xs in reach.items():
            left, right = min(xs), max(xs)
            if net in ends:
                left, right = min(left, ends[net]), max(right, ends[net])
            y = self.tracks[net]
            shapes.rect("met2", left - TRACK // 2, y - TRACK // 2, right + TRACK // 2, y + TRACK // 2)
        return reach


def _bridge(one, other):
    """The met3 that fills the gap between two stubs over the heights they share, or None where they share none."""
    bottom, top = max(one[1], other[1]), min(one[3], other[3])
    if top <= bottom:
        return None
    first, second = sorted((one, other))
    left, right = first[2], second[0]
    if right <= left:
        left, right = max(one[0], other[0]), min(one[2], other[2])
    return (left, bottom, right, top)


def _near(one, other, space):
    """Whether two boxes lie closer than space in both directions."""
    return (one[0] - space < other[2] and other[0] - space < one[2]
            and one[1] - space < other[3] and other[1] - space < one[3])
