"""Tests of the wide-line spacing check on small layouts with known answers."""

import json
import os
import re
import shutil
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wide_space  # noqa: E402

# GDS layers of the kit's deck (layers_def.drc)
M1, M2, M4, M5 = (8, 0), (10, 0), (50, 0), (67, 0)
MARK = re.compile(r"^(\w+): (M\d\.\w): ([\d.]+) um .* at \((-?[\d.]+), (-?[\d.]+)\)$")


def gds(folder, name, rects):
    """Write a GDS of cell name holding rects, each (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in rects:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(str(folder), name + ".gds")
    layout.write(path)
    return path


def run(argv, capsys):
    """The exit code and the markers printed, as (rule, distance, x, y)."""
    code = wide_space.main(argv)
    out = capsys.readouterr().out
    found = []
    for line in out.splitlines():
        m = MARK.match(line)
        if m:
            found.append((m.group(2), float(m.group(3)), float(m.group(4)), float(m.group(5))))
    return code, found


def pair(layer, w1, w2, gap, run_len):
    """Two lines side by side in x, of widths w1 and w2 (left first), gap apart over run_len."""
    return [(layer, 0.0, 0.0, w1, run_len), (layer, w1 + gap, 0.0, w1 + gap + w2, run_len)]


def test_two_wide_plates_too_close(tmp_path, capsys):
    # Two 11.2 um Metal5 plates 0.3 um apart over 13.5 um: one marker, in the gap
    path = gds(tmp_path, "plates", pair(M5, 11.2, 11.2, 0.3, 13.5))
    code, found = run([path], capsys)
    assert code == 1
    assert found == [("M5.f", 0.3, 11.35, 6.75)]


@pytest.mark.parametrize("widths", [(11.2, 1.0), (1.0, 11.2)])
def test_wide_beside_narrow_both_orders(tmp_path, capsys, widths):
    path = gds(tmp_path, "mixed", pair(M5, widths[0], widths[1], 0.3, 13.5))
    code, found = run([path], capsys)
    assert code == 1
    assert [(f[0], f[1]) for f in found] == [("M5.f", 0.3)]
    assert found[0][2] == pytest.approx(widths[0] + 0.15)


@pytest.mark.parametrize("gap, flagged", [(0.3, True), (0.45, True), (0.59, True), (0.6, False), (0.8, False)])
def test_space_limit(tmp_path, capsys, gap, flagged):
    path = gds(tmp_path, "gap", pair(M5, 11.2, 11.2, gap, 13.5))
    code, found = run([path], capsys)
    assert (code, len(found)) == ((1, 1) if flagged else (0, 0))


@pytest.mark.parametrize("width, flagged", [(6.0, False), (9.9, False), (10.5, True), (11.0, True)])
def test_width_threshold(tmp_path, capsys, width, flagged):
    path = gds(tmp_path, "width", pair(M5, width, width, 0.3, 13.5))
    code, found = run([path], capsys)
    assert [f[0] for f in found] == (["M5.f"] if flagged else [])


@pytest.mark.parametrize("run_len, flagged", [(6.0, False), (9.5, False), (10.5, True), (20.0, True)])
def test_run_length(tmp_path, capsys, run_len, flagged):
    # A 12 um plate beside a 1 um line over run_len, the plate long enough to stay wide
    rects = [(M5, 0.0, 0.0, 12.0, 25.0), (M5, 12.3, 0.0, 13.3, run_len)]
    path = gds(tmp_path, "run", rects)
    code, found = run([path], capsys)
    assert [f[0] for f in found] == (["M5.f"] if flagged else [])


@pytest.mark.parametrize("width, gap, flagged", [(0.5, 0.22, True), (0.3, 0.22, False), (0.5, 0.25, False)])
def test_metal2_rule_e(tmp_path, capsys, width, gap, flagged):
    # Lines over 0.39 um wide need 0.24 um beside them over a run of more than 1 um
    path = gds(tmp_path, "m2", pair(M2, width, width, gap, 3.0))
    code, found = run([path], capsys)
    assert found == ([("M2.e", gap, width + gap / 2, 1.5)] if flagged else [])


@pytest.mark.parametrize("gap, flagged", [(0.21, True), (0.23, False)])
def test_metal1_has_its_own_values(tmp_path, capsys, gap, flagged):
    # Metal1 rule e: 0.22 um beside lines over 0.3 um wide (Metal(n) would ask 0.24 um)
    path = gds(tmp_path, "m1", pair(M1, 0.4, 0.4, gap, 2.0))
    code, found = run([path], capsys)
    assert [f[0] for f in found] == (["M1.e"] if flagged else [])


def test_other_layers_and_touching_shapes_are_apart(tmp_path, capsys):
    # A Metal4 plate beside a Metal5 plate, and two Metal5 plates that touch, form no pair
    rects = [(M4, 0.0, 0.0, 11.2, 13.5), (M5, 11.5, 0.0, 22.7, 13.5), (M5, 22.7, 0.0, 33.9, 13.5)]
    path = gds(tmp_path, "apart", rects)
    code, found = run([path], capsys)
    assert (code, found) == (0, [])


def test_missing_file(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    assert wide_space.main([str(path)]) == 2


def test_cell_not_named_as_file(tmp_path, capsys):
    path = gds(tmp_path, "inner", pair(M5, 11.2, 11.2, 0.3, 13.5))
    other = tmp_path / "outer.gds"
    shutil.copy(path, other)
    assert wide_space.main([str(other)]) == 2


def test_cell_without_metal(tmp_path, capsys):
    path = gds(tmp_path, "bare", [((1, 0), 0.0, 0.0, 1.0, 1.0)])
    assert wide_space.main([path]) == 2


def test_deck_without_a_value(tmp_path, capsys):
    kit = os.path.join(os.environ["PDK_ROOT"], wide_space.DECK)
    with open(os.path.join(kit, "sg13g2_tech_default.json")) as f:
        table = json.load(f)
    del table["drc_rules"]["Mn_f_cr"]
    deck = tmp_path / "deck"
    deck.mkdir()
    (deck / "sg13g2_tech_default.json").write_text(json.dumps(table))
    shutil.copy(os.path.join(kit, "layers_def.drc"), deck / "layers_def.drc")
    path = gds(tmp_path, "plates", pair(M5, 11.2, 11.2, 0.3, 13.5))
    assert wide_space.main(["--deck", str(deck), path]) == 2


def test_deck_folder_missing(tmp_path, capsys):
    path = gds(tmp_path, "plates", pair(M5, 11.2, 11.2, 0.3, 13.5))
    assert wide_space.main(["--deck", str(tmp_path / "nodeck"), path]) == 2
