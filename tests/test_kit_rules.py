import klayout.db as db
import pytest

import kit_rules


def write(tmp_path, shapes):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("top")
    for name, (x1, y1, x2, y2) in shapes:
        layer = layout.layer(*kit_rules.LAYERS[name])
        cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            ("Cont", (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


# LATCH-UP
@pytest.mark.parametrize("gap, misses", [(15.0, 0), (18.0, 0), (19.5, 1), (25.0, 1)])
def test_nplus_distance_to_tie(tmp_path, gap, misses):
    shapes = tie(0, 0) + [("Activ", (1 + gap, 0, 2.5 + gap, 1))]
    latchup, _ = kit_rules.check(write(tmp_path, shapes))
    assert latchup.count() == misses


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = tie(0, 0)[:2] + [("Activ", (5, 0, 7, 1))]
    latchup, _ = kit_rules.check(write(tmp_path, shapes))
    assert latchup.count() == 1


def test_active_inside_nwell_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + [("Activ", (40, 0, 42, 1)), ("NWell", (39, -1, 43, 2))]
    latchup, _ = kit_rules.check(write(tmp_path, shapes))
    assert latchup.count() == 0


# WIDE LINES
@pytest.mark.parametrize("layer, width, gap, run, misses", [
    ("Metal2", 1.0, 0.22, 5.0, 1),
    ("Metal2", 1.0, 0.25, 5.0, 0),
    ("Metal2", 0.3, 0.22, 5.0, 0),
    ("Metal2", 1.0, 0.22, 0.8, 0),
    ("Metal1", 0.5, 0.2, 5.0, 1),
    ("Metal1", 0.5, 0.23, 5.0, 0),
    ("Metal4", 12.0, 0.5, 12.0, 1),
    ("Metal4", 12.0, 0.65, 12.0, 0),
    ("TopMetal2", 6.0, 4.0, 60.0, 1),
    ("TopMetal2", 6.0, 5.5, 60.0, 0),
    ("TopMetal2", 6.0, 4.0, 40.0, 0),
])
def test_space_beside_wide_line(tmp_path, layer, width, gap, run, misses):
    shapes = [(layer, (0, 0, run, width)), (layer, (0, width + gap, run, width + gap + 0.3))]
    _, spacing = kit_rules.check(write(tmp_path, shapes))
    assert len(spacing) == misses


def test_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_rules, "ROOT", tmp_path)
    assert kit_rules.main(["nokit_block"]) == 1
