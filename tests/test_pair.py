import klayout.db as db
import pytest

from conftest import ROOT
from longleaf import draw, tech
from longleaf.cells import mirror, mos, pair, row
from longleaf.measure import centroid

CASES = ROOT / "tests" / "cases" / "centroid"
GRID_UM = tech.GRID / 1000


def built(tmp_path, cell, generator, name=None):
    layout = draw.new_layout()
    generator(layout, cell)
    path = tmp_path / f"{name or cell.name}.gds"
    draw.write_gds(layout, path)
    return path


def test_common_centroid_pair_shares_one_centroid(tmp_path):
    cell = pair.Pair("nfet", 20, 1, 4, "common_centroid")
    found = centroid.devices(built(tmp_path, cell, pair.draw))
    assert found["da"].fingers == found["db"].fingers == 4
    assert found["b"].fingers == 8
    centroid.matched(found, "da", "db", GRID_UM, GRID_UM)


def test_interdigitated_pair_within_half_a_finger_pitch(tmp_path):
    cell = pair.Pair("nfet", 20, 0.5, 4, "interdigitated")
    found = centroid.devices(built(tmp_path, cell, pair.draw))
    pitch = (tech.um(cell.l) + mos.CONTACT_COLUMN) / 1000
    dx, dy = centroid.matched(found, "da", "db", pitch / 2, GRID_UM)
    assert found["da"].fingers == 4 and found["b"].fingers == 4


@pytest.mark.parametrize("fingers, counts", [(2, "here 4"), (6, "here 4 or 8"), (10, "here 8 or 12")])
def test_interdigitated_pair_of_odd_units_refused(fingers, counts):
    with pytest.raises(ValueError, match=f"the interdigitated pattern needs an even one .*{counts}\\)$"):
        pair.Pair("nfet", 3 * fingers, 1, fingers, "interdigitated")


def test_interdigitated_pair_past_the_refused_one_shares_one_centroid(tmp_path):
    cell = pair.Pair("nfet", 24, 1, 8, "interdigitated")
    found = centroid.devices(built(tmp_path, cell, pair.draw))
    assert found["da"].fingers == found["db"].fingers == 8
    centroid.matched(found, "da", "db", GRID_UM, GRID_UM)


def test_mirror_counts_and_spread(tmp_path):
    cell = mirror.Mirror("pfet", 2, 1, (1, 1, 2, 4))
    found = centroid.devices(built(tmp_path, cell, mirror.draw))
    assert {name: device.fingers for name, device in found.items()} == {"in": 2, "o1": 2, "o2": 4, "o3": 8, "b": 4}
    # the two larger outputs sit on the row's centre, like the dummies at its ends
    assert centroid.offset(found, "o2", "o3") == pytest.approx((0, 0), abs=GRID_UM)
    assert centroid.offset(found, "o3", "b") == pytest.approx((0, 0), abs=GRID_UM)


def device_layout(order):
    """Hand-made devices in a row: each a diffusion with its gates, and a labelled met1 over every side.

    order gives (drain name, finger count); fingers are 0.5 um long at a 1.5 um pitch, 2 um wide.
    """
    layout = draw.new_layout()
    cell = layout.create_cell("hand")
    x = 0
    expected = {}
    for name, count in order:
        width = 1000 + count * 1500
        draw.rect(cell, "diff", x, 0, x + width, 2000)
        centres = []
        for index in range(count + 1):
            side_x = x + 250 + index * 1500
            net = "s" if index % 2 == 0 else name
            draw.rect(cell, "licon", side_x, 900, side_x + 170, 1070)
            draw.rect(cell, "li", side_x - 40, 850, side_x + 210, 1120)
            draw.rect(cell, "mcon", side_x, 900, side_x + 170, 1070)
            draw.rect(cell, "met1", side_x - 60, 850, side_x + 230, 1120)
            cell.shapes(draw.layer(layout, "met1_label")).insert(db.Text(net, side_x + 85, 985))
            if index < count:
                left = side_x + 670
                draw.rect(cell, "poly", left, -200, left + 500, 2200)
                centres.append(left + 250)
        expected[name] = (count, sum(centres) / count / 1000, 1.0)
        x += width + 1000
    return layout, expected


@pytest.mark.parametrize("order", [[("p", 2), ("q", 1)], [("q", 1), ("p", 2)]])
def test_centroids_of_a_hand_made_layout(tmp_path, order):
    layout, expected = device_layout(order)
    path = tmp_path / "hand.gds"
    draw.write_gds(layout, path)
    found = centroid.devices(path)
    for name, (count, x, y) in expected.items():
        assert found[name].fingers == count
        assert (found[name].x, found[name].y) == pytest.approx((x, y), abs=1e-6)
    with pytest.raises(ValueError, match="p has 2 fingers and q 1"):
        centroid.matched(found, "p", "q", 100, 100)


def test_a_missing_finger_fails_the_check(tmp_path):
    cell = pair.Pair("nfet", 20, 1, 4, "common_centroid")
    shapes, box = pair.sketch(cell)
    device = cell.unit
    _, (_, _, width, _) = mos.sketch(device)
    slot = cell.rows()[0].index("a")
    finger = next(rect for rect in shapes.rects
                  if rect[0] == "poly" and slot * width <= rect[1] < (slot + 1) * width and rect[4] - rect[2] > device.finger_width)
    # take the gate and the diffusion under it, so that the finger's source and drain stay apart
    shapes.rects.remove(finger)
    diffusion = next(rect for rect in shapes.rects if rect[0] == "diff" and rect[1] < finger[1] < rect[3])
    shapes.rects.remove(diffusion)
    shapes.rect("diff", diffusion[1], diffusion[2], finger[1], diffusion[4])
    shapes.rect("diff", finger[3], diffusion[2], diffusion[3], diffusion[4])
    layout = draw.new_layout()
    shapes.cell(layout, cell.name, box)
    path = tmp_path / "missing.gds"
    draw.write_gds(layout, path)
    found = centroid.devices(path)
    assert found["da"].fingers == 3
    with pytest.raises(ValueError, match="da has 3 fingers and db 4"):
        centroid.matched(found, "da", "db", GRID_UM, GRID_UM)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        centroid.devices(tmp_path / "none.gds")
    with pytest.raises(ValueError, match="not a readable layout"):
        centroid.devices(CASES / "garbled.gds")


def test_rows_of_each_pattern():
    assert pair.Pair("nfet", 20, 1, 4).rows() == [[None, "a", "b", "b", "a", None]]
    assert pair.Pair("nfet", 20, 1, 8, "common_centroid").rows() == [[None, "a", "b", "a", "b", None],
                                                                      [None, "b", "a", "b", "a", None]]
    assert mirror.Mirror("nfet", 2, 1, (1, 4)).order() == [row.DUMMY, 1, 1, 0, 1, 1, row.DUMMY]


def test_bad_parameters_refused():
    with pytest.raises(ValueError, match="common-centroid pattern needs an even one"):
        pair.Pair("nfet", 18, 1, 6, "common_centroid")
    with pytest.raises(ValueError, match="is odd"):
        pair.Pair("nfet", 15, 1, 3)
    with pytest.raises(ValueError, match="unknown pattern"):
        pair.Pair("nfet", 20, 1, 4, "checkerboard")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        pair.Pair("nfet", 20, 1, 4, kit="nokit")
    with pytest.raises(ValueError, match="no count of units"):
        mirror.Mirror("nfet", 2, 1, (1, 0))
    with pytest.raises(ValueError, match="name no output"):
        mirror.Mirror("nfet", 2, 1, (1,))
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        mirror.Mirror("nfet", 2, 1, (1, 4), kit="nokit")
    with pytest.raises(ValueError, match="last model bin"):
        mirror.Mirror("nfet", 2, 25, (1, 4))


def test_matched_just_inside_and_just_past_its_tolerance(tmp_path):
    layout, expected = device_layout([("p", 2), ("q", 2)])
    path = tmp_path / "two.gds"
    draw.write_gds(layout, path)
    found = centroid.devices(path)
    apart = expected["q"][1] - expected["p"][1]
    assert centroid.matched(found, "p", "q", apart + 1e-4, GRID_UM) == pytest.approx((apart, 0), abs=1e-6)
    with pytest.raises(ValueError, match="apart along the row"):
        centroid.matched(found, "q", "p", apart - 1e-4, GRID_UM)
