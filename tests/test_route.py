import pytest

from longleaf.blocks import route
from longleaf.cells.common import Sketch

# a channel between y = 0 and y = 10 um, rows below and above it
BELOW = -1000
ABOVE = 11000


def pin(net, x, y, width=290):
    return route.Pin(net, (x - width // 2, y - 145, x + width // 2, y + 145))


def test_nets_only_below_go_lowest_and_only_above_highest():
    pins = [pin("z", 0, BELOW), pin("a", 5000, ABOVE), pin("m", 10000, BELOW), pin("m", 10000, ABOVE)]
    assert route.order(pins, 0, 10000) == ["z", "m", "a"]


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_a_pin_above_that_cannot_dodge_gets_the_higher_track(upper, lower):
    # both nets have pins on both sides; the narrow pins face each other, and a track lies empty between them
    pins = [pin(upper, 0, ABOVE), pin(lower, 300, BELOW), pin(upper, 20000, BELOW), pin(lower, 40000, ABOVE)]
    assert route.order(pins, 0, 10000) == [lower, None, upper]


def test_pins_that_cross_are_refused():
    pins = [pin("a", 0, ABOVE), pin("b", 300, BELOW), pin("b", 20000, ABOVE), pin("a", 20300, BELOW)]
    with pytest.raises(ValueError, match="cross"):
        route.order(pins, 0, 10000)


def test_a_channel_too_low_for_its_tracks_is_refused():
    pins = [pin("a", 0, BELOW), pin("b", 2000, BELOW)]
    enough = route.height(2)
    route.Channel(pins, 0, enough)
    with pytest.raises(ValueError, match="tracks need a channel"):
        route.Channel(pins, 0, enough - 5)


def test_a_pin_inside_the_channel_is_refused():
    with pytest.raises(ValueError, match="inside the channel"):
        route.Channel([pin("a", 0, 5000)], 0, 10000)


@pytest.mark.parametrize("gap, fits", [(route.STUB + route.STUB_SPACE, True), (route.STUB + route.STUB_SPACE - 10, False)])
def test_stubs_of_two_nets_keep_met3_spacing(gap, fits):
    # two stubs fixed by pins of their own width, rising side by side
    pins = [pin("a", 0, BELOW, width=route.STUB), pin("b", gap, BELOW, width=route.STUB)]
    channel = route.Channel(pins, 0, 10000)
    if fits:
        placed = channel.route()
        assert sorted(x for _, x, _ in placed) == [0, gap]
    else:
        with pytest.raises(ValueError, match="clear of a"):
            channel.route()


@pytest.mark.parametrize("first, second", [(0, 1000), (1000, 0)])
def test_a_wide_pin_moves_clear_whichever_comes_first(first, second):
    # a narrow pin of one net inside the span of a wide pin of another
    pins = [pin("a", first, BELOW), pin("b", second, BELOW, width=6000)]
    placed = {net: x for net, x, _ in route.Channel(pins, 0, 10000).route()}
    assert abs(placed["a"] - placed["b"]) >= route.STUB + route.STUB_SPACE


def test_stubs_of_one_net_share_a_via_or_keep_via2_spacing_and_are_bridged():
    # one pin below and one above, 350 nm apart: too near for two via2 on the track, so the wide one moves
    pins = [pin("a", 0, BELOW), pin("a", 350, ABOVE, width=4000)]
    channel = route.Channel(pins, 0, 10000)
    placed = channel.route()
    xs = {pin.centre: x for _, x, pin in placed}
    assert xs[BELOW] == 0 and xs[ABOVE] == 400
    shapes = Sketch()
    channel.draw(shapes, placed)
    track = channel.tracks["a"]
    vias = sorted(edges[0] for layer, *edges in shapes.rects if layer == "via2" and edges[1] < track < edges[3])
    assert vias[1] - vias[0] - 200 == 200
    bridge = (route.STUB // 2, track - route.STUB // 2, 400 - route.STUB // 2, track + route.STUB // 2)
    assert ("met3", *bridge) in shapes.rects


@pytest.mark.parametrize("offset", [155, -155])
def test_narrow_pins_of_one_net_too_near_to_part_share_one_place(offset):
    # 230 nm pins across the channel, 155 nm apart: neither middle lies on the other, and no two places keep via2.2
    pins = [pin("a", 0, BELOW, width=230), pin("a", offset, ABOVE, width=230)]
    placed = route.Channel(pins, 0, 10000).route()
    xs = {x for _, x, _ in placed}
    assert len(xs) == 1
    assert all(pin.box[0] <= x <= pin.box[2] for _, x, pin in placed)


def test_a_bridge_fills_the_gap_between_stubs_of_one_net_over_shared_heights():
    assert route._bridge((0, 0, 370, 5000), (515, 4815, 885, 9000)) == (370, 4815, 515, 5000)
    assert route._bridge((515, 4815, 885, 9000), (0, 0, 370, 5000)) == (370, 4815, 515, 5000)
    assert route._bridge((0, 0, 370, 4000), (515, 4815, 885, 9000)) is None


def test_a_keepout_of_another_net_is_avoided_and_its_own_net_passes():
    keepout = route.Keepout((-2000, 2000, 2000, 4000), 1340, "c")
    with pytest.raises(ValueError, match="clear of c"):
        route.Channel([pin("a", 0, BELOW)], 0, 10000, [keepout]).route()
    placed = route.Channel([pin("c", 0, BELOW)], 0, 10000, [keepout]).route()
    assert placed[0][1] == 0


def test_ports_extend_their_tracks():
    channel = route.Channel([pin("a", 0, BELOW)], 0, 10000)
    shapes = Sketch()
    channel.draw(shapes, channel.route(), {"a": -5000})
    tracks = [edges for layer, *edges in shapes.rects if layer == "met2" and edges[2] - edges[0] > 1000]
    assert tracks and tracks[0][0] == -5000 - route.TRACK // 2
