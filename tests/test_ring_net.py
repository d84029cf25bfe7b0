import klayout.db as db
import pytest

from longleaf import draw, tech
from longleaf.cells import ring
from longleaf.rules import ring_net


def drawn(tmp_path, kind, change=None):
    layout = draw.new_layout()
    cell = ring.draw(layout, ring.Ring(kind, 6, 4))
    if change:
        change(layout, cell)
    path = tmp_path / f"{kind}.gds"
    draw.write_gds(layout, path)
    return path


def cut(layout, cell):
    """Clear a band across the ring left of its label, so that it falls in two pieces."""
    box = cell.bbox()
    x = box.left + box.width() // 4
    band = db.Region(db.Box(x, box.bottom, x + 500, box.top))
    for name in ring_net.CONDUCTORS:
        index = layout.layer(*tech.LAYERS[name])
        kept = db.Region(cell.shapes(index)) - band
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def unlabel(layout, cell):
    cell.shapes(layout.layer(*tech.LAYERS["met1_label"])).clear()


def relabel(layout, cell):
    index = layout.layer(*tech.LAYERS["met1_label"])
    texts = [shape.text for shape in cell.shapes(index).each()]
    cell.shapes(index).clear()
    for text in texts:
        cell.shapes(index).insert(db.Text("vss", text.x, text.y))


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_drawn_ring_passes(tmp_path, kind):
    assert ring_net.judge(drawn(tmp_path, kind)) == []


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_in_two_pieces_fails(tmp_path, kind):
    assert "a piece carries no label" in ring_net.judge(drawn(tmp_path, kind, cut))


def test_ring_without_label_fails(tmp_path):
    assert "a piece carries no label" in ring_net.judge(drawn(tmp_path, "ptap", unlabel))


def test_ring_with_other_label_fails(tmp_path):
    faults = ring_net.judge(drawn(tmp_path, "nwell", relabel))
    assert faults == ["a piece is labelled vss, not only b"]


def test_transistor_is_no_ring(tmp_path):
    from longleaf.cells import mos

    layout = draw.new_layout()
    mos.draw(layout, mos.Mos("nfet", 4, 0.5, 2))
    path = tmp_path / "nfet.gds"
    draw.write_gds(layout, path)
    faults = ring_net.judge(path)
    assert "a piece labelled g ties to no tap" in faults


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ring_net.judge(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(ValueError, match="not a readable layout"):
        ring_net.judge(path)


def test_empty_layout_fails(tmp_path):
    layout = draw.new_layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    draw.write_gds(layout, path)
    assert ring_net.judge(path) == ["no conducting shape"]


def test_command_exits_non_zero_on_a_fault(tmp_path, capsys):
    good = drawn(tmp_path, "ptap")
    with pytest.raises(SystemExit) as raised:
        import sys

        sys.argv = ["ring_net", str(good), str(tmp_path / "absent.gds")]
        ring_net.main()
    assert raised.value.code == 1
    assert "1 passed, 1 failed" in capsys.readouterr().out
