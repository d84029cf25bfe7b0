from longleaf import tech
from longleaf.cells import common, mos
from longleaf.tech import rule

DUMMY = None
LANDING = rule("via.1a") // 2 + max(rule("via.5a"), rule("met2.5"))
# wide enough for the via2 landing where tracks of two channels are joined
TRACK = max(2 * LANDING, rule("via2.1a") + 2 * rule("via2.4a"))
TRACK_PITCH = TRACK + rule("met2.2")
STUB = 2 * mos.STRAP
# clearance from the channel's last track to the next row or the ring
CHANNEL_EDGE = 300


def unit(kind, w, l, kit=tech.KIT):
    """The two-finger cell that every pair and mirror is built from, fingers w wide."""
    return mos.Mos(kind, 2 * w, l, 2, kit=kit)


def place(shapes, device, slots, y):
    """Units of device abutted in a row from x = 0 with the cell's bottom at y, one for each slot.

    Returns the row's box and, for each slot, its ports moved into place.
    """
    cell, (_, bottom, width, top) = mos.sketch(device)
    ports = []
    for index, _ in enumerate(slots):
        dx = index * width
        dy = y - bottom
        for layer, x0, y0, x1, y1 in cell.rects:
            shapes.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        ports.append({text: (x0 + dx, y0 + dy, x1 + dx, y1 + dy) for text, x0, y0, x1, y1, _ in cell.ports})
    return (0, y, len(slots) * width, y + top - bottom), ports


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def tie_dummies(shapes, slots, ports):
    """Gate, drain and source of every dummy slot onto the body strip."""
    for slot, port in zip(slots, ports):
        if slot is not DUMMY:
            continue
        gate, drain, source, body = (port[name] for name in ("g", "d", "s", "b"))
        shapes.rect("met1", gate[0], gate[1], drain[2], gate[3])
        x, y = centre(gate)
        _, body_y = centre(body)
        common.via1(shapes, x, y)
        common.via1(shapes, x, body_y)
        shapes.rect("met2", x - LANDING, body_y, x + LANDING, y)
        shapes.rect("met1", source[0], body[1], source[0] + STUB, source[3])


def source_bar(shapes, slots, ports):
    """One met1 bar over the source buses of the slots that are not dummies; returns it."""
    active = [port["s"] for slot, port in zip(slots, ports) if slot is not DUMMY]
    bar = (active[0][0], active[0][1], active[-1][2], active[0][3])
    shapes.rect("met1", *bar)
    return bar


def channel(shapes, slots, ports, nets, row_top, gate_net, drain_net):
    """Met2 tracks above a row, one for each net, lowest first, and a met1 stub from every pad.

    gate_net and drain_net name the track of a slot's gate and drain. Every stub rises to the
    channel's top, so that each crosses every track and differs from another only in its via.
    Returns the track height of each net and the channel's top.
    """
    first = row_top + CHANNEL_EDGE + TRACK // 2
    height = {net: first + index * TRACK_PITCH for index, net in enumerate(nets)}
    top = height[nets[-1]] + LANDING
    spans = {net: [] for net in nets}
    for slot, port in zip(slots, ports):
        if slot is DUMMY:
            continue
        for pad, net in (("g", gate_net(slot)), ("d", drain_net(slot))):
            x, _ = centre(port[pad])
            shapes.rect("met1", x - STUB // 2, port[pad][1], x + STUB // 2, top)
            common.via1(shapes, x, height[net])
            spans[net].append(x)
    return height, top, spans


def tracks(shapes, height, left, right):
    for net, y in height.items():
        shapes.rect("met2", left, y - TRACK // 2, right, y + TRACK // 2)
