import klayout.db as db
import pytest

from longleaf import draw
from longleaf.blocks import maze
from longleaf.blocks.maze import BLOCKED, FREE, PITCH, SPACE, WIDTH, Grid
from longleaf.cells.common import Sketch
from longleaf.tech import rule

# seven by seven nodes
BOX = (0, 0, 6 * PITCH, 6 * PITCH)
# a wire's width of met3 as long as met3.6 asks
LEAST = rule("met3.6") // WIDTH["met3"]


def square(x, y, half=10):
    return (x - half, y - half, x + half, y + half)


def router_over(rects, pins=(), box=BOX):
    """A router over a flat top cell that holds only rects, with no cells to keep out."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    for layer, *edges in rects:
        draw.rect(top, layer, *edges)
    return maze.Router(top, box, list(pins), [])


def centre(grid, column, row):
    return grid.x(column), grid.y(row)


# grid blocking

@pytest.mark.parametrize("layer", maze.LAYERS)
@pytest.mark.parametrize("side", [(1, 0), (-1, 0), (0, 1), (0, -1)], ids=["right", "left", "above", "below"])
@pytest.mark.parametrize("closer, value", [(0, FREE), (5, BLOCKED)], ids=["at_spacing", "closer"])
def test_a_box_blocks_what_lies_within_half_a_wire_and_the_spacing(layer, side, closer, value):
    grid = Grid(BOX)
    x, y = centre(grid, 3, 3)
    gap = WIDTH[layer] // 2 + SPACE[layer] - closer
    dx, dy = side
    # a 100 nm square whose near edge lies gap from the node
    grid.block(layer, square(x + dx * (gap + 50), y + dy * (gap + 50), 50))
    assert grid.nodes[layer][3, 3] == value
    # the segments through the node that run parallel to the square's near edge
    parallel = grid.along[layer][2:4, 3] if dx else grid.across[layer][3, 2:4]
    assert list(parallel) == [value, value]


@pytest.mark.parametrize("second, kept", [("a", True), ("b", False)])
def test_a_node_near_one_net_is_kept_for_it_and_near_two_is_blocked(second, kept):
    grid = Grid(BOX)
    box = square(*centre(grid, 3, 3))
    grid.block("met2", box, "a")
    grid.block("met2", box, second)
    assert grid.nodes["met2"][3, 3] == (grid.net_id("a") if kept else BLOCKED)


@pytest.mark.parametrize("gap, value", [(-100, "a"), (rule("met2.2") - 5, BLOCKED), (rule("met2.2"), FREE)],
                         ids=["overlaps", "near", "at_spacing"])
def test_an_off_grid_shape_keeps_the_wires_it_overlaps_and_blocks_those_near_it(gap, value):
    grid = Grid(BOX)
    x, y = centre(grid, 3, 3)
    edge = x + WIDTH["met2"] // 2 + gap
    grid.block_shape("met2", db.Region(db.Box(edge, y - 100, edge + 200, y + 100)), "a")
    assert grid.nodes["met2"][3, 3] == (grid.net_id("a") if value == "a" else value)


# grid routing

def wall(grid, column, rows):
    """Block a column of nodes from rows[0] to rows[-1] on both layers."""
    left, bottom = centre(grid, column, rows[0])
    right, top = centre(grid, column, rows[-1])
    for layer in maze.LAYERS:
        grid.block(layer, (left - 10, bottom - 10, right + 10, top + 10))


def test_a_path_takes_the_shortest_way_round_a_wall():
    grid = Grid(BOX)
    wall(grid, 3, range(0, 5))
    path = grid.route("a", [("met2", 3, 0)], [("met2", 3, 6)])
    # six steps across and two up and down, on met2, over the wall's top end at row 4
    assert len(path) == 11
    assert {layer for layer, _, _ in path} == {"met2"}
    assert max(row for _, row, _ in path) == 5
    assert ("met2", 5, 3) in path


def test_a_walled_in_target_is_unroutable():
    grid = Grid(BOX)
    for column in (2, 4):
        wall(grid, column, range(2, 5))
    for row in (2, 4):
        for column in (2, 3, 4):
            wall(grid, column, [row])
    with pytest.raises(maze.Unroutable, match="no path for a"):
        grid.route("a", [("met2", 0, 0)], [("met2", 3, 3)])


@pytest.mark.parametrize("source, target, corner", [
    (("met2", 1, 1), ("met3", 4, 4), (1, 4)),
    (("met3", 1, 1), ("met2", 4, 4), (4, 1)),
])
def test_a_path_runs_across_on_met2_and_along_on_met3(source, target, corner):
    # both corners of the square give paths of equal length, with one via
    path = Grid(BOX).route("a", [source], [target])
    assert len(path) == 8
    changes = [(first[1], first[2]) for first, second in zip(path, path[1:]) if first[0] != second[0]]
    assert changes == [corner]


# wire shapes

def test_a_turning_path_gives_one_rectangle_for_each_straight_run():
    grid = Grid(BOX)
    path = [("met2", 1, 1), ("met2", 1, 2), ("met2", 1, 3), ("met2", 2, 3), ("met2", 3, 3)]
    half = WIDTH["met2"] // 2
    x1, y1 = centre(grid, 1, 1)
    x3, y3 = centre(grid, 3, 3)
    assert grid.shapes(path) == [("met2", (x1 - half, y1 - half, x3 + half, y1 + half)),
                                 ("met2", (x3 - half, y1 - half, x3 + half, y3 + half))]


def test_a_change_of_layer_draws_a_via2_on_the_node():
    grid = Grid(BOX)
    shapes = Sketch()
    grid.draw(shapes, [("met2", 1, 1), ("met2", 1, 2), ("met3", 1, 2), ("met3", 2, 2)])
    cuts = [edges for layer, *edges in shapes.rects if layer == "via2"]
    half = rule("via2.1a") // 2
    assert cuts == [list(square(*centre(grid, 2, 1), half))]
    assert sorted({layer for layer, *_ in shapes.rects}) == ["met2", "met3", "via2"]


# fitting shapes beside a cell's metal

@pytest.mark.parametrize("closer, fits", [(0, True), (5, False)])
def test_met2_keeps_its_spacing_from_another_net(closer, fits):
    router = router_over([("met2", 0, 0, 1000, 200)])
    bottom = 200 + rule("met2.2") - closer
    assert router.fits("a", [("met2", (0, bottom, 1000, bottom + 200))]) is fits


@pytest.mark.parametrize("closer, fits", [(0, True), (5, False)])
def test_met2_of_one_net_leaves_no_notch_under_the_spacing(closer, fits):
    # the net's own bar, and a second bar joined to it at its right end, leaving a slot between the two
    pin = maze.Pin("a", "met2", (0, 0, 1000, 200), (0, 0, 1000, 200))
    router = router_over([("met2", 0, 0, 1000, 200)], [pin])
    gap = rule("met2.2") - closer
    metals = [("met2", (0, 200 + gap, 1000, 400 + gap)), ("met2", (800, 200, 1000, 200 + gap))]
    assert router.fits("a", metals) is fits


# a capm plate over its met3 bottom plate, 200 nm inside it
PLATE = [("capm", 0, 0, 2000, 2000), ("met3", -200, -200, 2200, 2200)]


@pytest.mark.parametrize("closer, fits", [(0, True), (5, False)])
def test_met3_keeps_capm_11_from_the_capm_of_another_net(closer, fits):
    router = router_over(PLATE)
    left = 2000 + rule("capm.11") - closer
    assert router.fits("a", [("met3", (left, 0, left + 400, 1000))]) is fits


def test_met3_may_join_its_own_bottom_plate():
    router = router_over(PLATE, [maze.Pin("a", "met3", (-200, -200, 2200, 2200), (-200, -200, 2200, 2200))])
    assert router.fits("a", [("met3", (2200, 0, 2600, 1000))])


@pytest.mark.parametrize("left, fits", [(200 + rule("via2.2"), True), (195 + rule("via2.2"), False), (0, True)])
def test_a_via2_keeps_its_spacing_from_other_cuts_or_lies_on_one(left, fits):
    router = router_over([("via2", 0, 0, 200, 200)])
    assert router.fits("a", [("via2", (left, 0, left + 200, 200))]) is fits


def test_met3_keeps_met3_3cd_from_wide_met3_of_another_net():
    router = router_over([("met3", 0, 0, 4000, 4000)])
    left = 4000 + rule("met3.2")
    assert not router.fits("a", [("met3", (left, 0, left + 400, 1000))])


# pin access

def test_two_pins_460_nm_apart_both_leave_their_cell_clear_of_each_other():
    # two met2 gate lines at a cell's left edge, like the t and tb pins of a bank
    layout = draw.new_layout()
    top = layout.create_cell("top")
    part = layout.create_cell("part")
    cell = (7000, 7000, 13000, 13000)
    lines = {"t": (7000, 9900, 9000, 10100), "tb": (7000, 10360, 9000, 10560)}
    for left, bottom, right, upper in lines.values():
        draw.rect(part, "met2", left - cell[0], bottom - cell[1], right - cell[0], upper - cell[1])
    top.insert(db.CellInstArray(part.cell_index(), db.Trans(cell[0], cell[1])))
    pins = [maze.Pin(net, "met2", (left, bottom, left + 400, upper), cell)
            for net, (left, bottom, _, upper) in lines.items()]
    router = maze.Router(top, (0, 0, 20000, 20000), pins, [cell])

    nodes, metal = {}, {}
    for pin in pins:
        start = len(router.shapes.rects)
        nodes[pin.net] = router.access(pin)
        metal[pin.net] = {layer: db.Region() for layer in ("met2", "via2", "met3")}
        metal[pin.net]["met2"].insert(db.Box(*lines[pin.net]))
        for layer, *edges in router.shapes.rects[start:]:
            metal[pin.net][layer].insert(db.Box(*edges))
    assert nodes["t"] != nodes["tb"]

    # each net alone
    for net, node in nodes.items():
        x, y = centre(router.grid, node[2], node[1])
        assert not (cell[0] <= x <= cell[2] and cell[1] <= y <= cell[3])
        for layer in ("met2", "met3"):
            merged = metal[net][layer].merged()
            space = rule(f"{layer}.2")
            assert merged.space_check(space).is_empty() and merged.notch_check(space).is_empty()
            assert merged.width_check(rule(f"{layer}.1")).is_empty()
        assert all(polygon.area() >= rule("met3.6") for polygon in metal[net]["met3"].merged().each())

    # the two nets together
    for layer, space in (("met2", rule("met2.2")), ("met3", rule("met3.2")), ("via2", rule("via2.2"))):
        assert metal["t"][layer].separation_check(metal["tb"][layer], space).is_empty()
        assert metal["t"][layer].interacting(metal["tb"][layer]).is_empty()


# routing with rip-up

# open where marked, a's ends at either end of row 2 and b's at either end of column 3
MAZE = [
    "+++++++",
    "+.....+",
    "+..+..+",
    "+..+..+",
    "+++++++",
    "...+...",
    "...+...",
]
ENDS = {"a": [[("met2", 2, 0)], [("met2", 2, 6)]], "b": [[("met2", 0, 3)], [("met2", 4, 3)]]}


def maze_router():
    """A router whose met2 is open only where MAZE marks it.

    All of met3 is blocked, so that a and b cannot cross on two layers and a's straight path walls b in.
    """
    router = router_over([])
    grid = router.grid
    rows = MAZE[::-1]

    def open_(row, column):
        return 0 <= row < grid.ny and 0 <= column < grid.nx and rows[row][column] == "+"

    for name in ("nodes", "across", "along"):
        for layer in maze.LAYERS:
            getattr(grid, name)[layer][:] = BLOCKED
    for row in range(grid.ny):
        for column in range(grid.nx):
            if open_(row, column):
                grid.nodes["met2"][row, column] = FREE
                if open_(row, column + 1):
                    grid.across["met2"][row, column] = FREE
                if open_(row + 1, column):
                    grid.along["met2"][row, column] = FREE
    for net, groups in ENDS.items():
        for [(layer, row, column)] in groups:
            grid.block(layer, square(*centre(grid, column, row)), net)
    return router


def test_a_net_walled_in_by_an_earlier_one_is_routed_after_taking_it_up():
    router = maze_router()
    assert maze.route_all(router, ["a", "b"], ENDS, limit=4) == 1
    assert [len(path) for path in router.routes["b"]] == [5]
    assert max(row for _, row, _ in router.routes["a"][0]) == 6


def test_without_rip_up_the_walled_in_net_is_named():
    router = maze_router()
    with pytest.raises(maze.Unroutable, match="b is walled in by a after 0 nets"):
        maze.route_all(router, ["a", "b"], ENDS, limit=0)


# least met3 runs

@pytest.mark.parametrize("downward, stretched", [(False, (0, 400 + PITCH)), (True, (-PITCH, 400))])
def test_a_short_met3_run_grows_a_pitch_at_its_far_end(downward, stretched):
    assert maze._least(0, 400, downward) == stretched


@pytest.mark.parametrize("downward", [False, True])
def test_a_met3_run_long_enough_is_kept(downward):
    assert maze._least(0, LEAST, downward) == (0, LEAST)
    assert maze._least(0, LEAST - 5, downward) != (0, LEAST - 5)
