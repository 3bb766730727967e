# ---------------------------------------------------------------------------
# test_latchup.py  Reach of N+ active to a substrate tie (tools/latchup.py)
# ---------------------------------------------------------------------------
# Each case draws a small layout in a scratch folder: P+ ties (Activ and
# pSD), N+ active (Activ alone) and n-wells, with a known farthest distance.
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import latchup  # noqa: E402
from latchup import LayoutError  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, tie=(), n_active=(), nwell=(), tops=("top",)):
    """Write a GDS; each shape is (x1, y1, x2, y2) in um, drawn in the first top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tops[0])
    for name in tops[1:]:
        layout.create_cell(name)
    layers = {key: layout.layer(*key) for key in (ACTIV, PSD, NWELL)}

    def box(layer, shape):
        cell.shapes(layers[layer]).insert(db.DBox(*shape))

    for shape in tie:
        box(ACTIV, shape)
        box(PSD, shape)
    for shape in n_active:
        box(ACTIV, shape)
    for shape in nwell:
        box(NWELL, shape)
    layout.write(str(path))
    return path


def test_strip_within_reach(tmp_path):
    # N+ strip whose far end lies 19 um above the tie's top edge
    gds = draw(tmp_path / "near.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 20)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(19.0, abs=0.03)
    assert places == []


def test_strip_beyond_reach_is_found_at_its_far_end(tmp_path):
    gds = draw(tmp_path / "far.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 22)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(21.0, abs=0.03)
    # the part from 21 um to 22 um, not the end next to the tie
    assert len(places) == 1
    assert places[0] == pytest.approx((1.0, 21.5), abs=0.01)


def test_tie_above_the_strip(tmp_path):
    # the same strip with its tie at the other end
    gds = draw(tmp_path / "above.gds", tie=[(0, 23, 2, 24)], n_active=[(0, 2, 2, 22)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(21.0, abs=0.03)
    assert places[0] == pytest.approx((1.0, 2.5), abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # 15 um off in x and in y from the tie's corner: 21.2 um, though 15 um on each axis
    gds = draw(tmp_path / "diagonal.gds", tie=[(0, 0, 1, 1)], n_active=[(15, 15, 16, 16)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(15 * math.sqrt(2), abs=0.05)
    assert len(places) == 1


def test_nearest_of_two_ties(tmp_path):
    # a tie at each end of a 30 um strip: the middle is 15 um from both
    gds = draw(tmp_path / "two.gds", tie=[(0, 0, 2, 1), (0, 32, 2, 33)], n_active=[(0, 1.5, 2, 31.5)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(15.5, abs=0.03)
    assert places == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_strips_in_either_order(tmp_path, order):
    strips = [(0, 2, 2, 13), (10, 2, 12, 17)]   # far ends 12 um and 16 um from the tie
    gds = draw(tmp_path / "order.gds", tie=[(0, 0, 12, 1)], n_active=[strips[k] for k in order])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(16.0, abs=0.03)
    assert places == []


def test_active_in_an_nwell_is_not_judged(tmp_path):
    # N+ active in an n-well is a well tie, not N+ active in the substrate
    gds = draw(tmp_path / "well.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 5), (40, 40, 42, 42)],
               nwell=[(39, 39, 43, 43)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(4.0, abs=0.03)
    assert places == []


def test_p_active_in_an_nwell_is_no_tie(tmp_path):
    gds = draw(tmp_path / "welltie.gds", tie=[(0, 0, 2, 1), (0, 30, 2, 31)], n_active=[(0, 2, 2, 28)],
               nwell=[(-1, 29, 3, 32)])
    worst, places = latchup.judge(gds)
    assert worst == pytest.approx(27.0, abs=0.03)
    assert len(places) == 1


def test_main_exit_codes(tmp_path, capsys):
    near = draw(tmp_path / "near.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 20)])
    far = draw(tmp_path / "far.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 22)])
    assert latchup.main([str(near)]) == 0
    assert latchup.main([str(far)]) == 1
    out = capsys.readouterr().out
    assert "beyond 20.0 um at (1.000, 21.500)" in out


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        latchup.judge(tmp_path / "absent.gds")
    assert latchup.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout at all")
    with pytest.raises(LayoutError):
        latchup.judge(garbled)
    assert latchup.main([str(garbled)]) == 2


def test_no_n_active(tmp_path):
    gds = draw(tmp_path / "empty.gds", tie=[(0, 0, 2, 1)])
    with pytest.raises(LayoutError, match="no N\\+ active"):
        latchup.judge(gds)


def test_no_tie(tmp_path):
    gds = draw(tmp_path / "untied.gds", n_active=[(0, 2, 2, 5)])
    with pytest.raises(LayoutError, match="no substrate tie"):
        latchup.judge(gds)
    assert latchup.main([str(gds)]) == 2


def test_two_top_cells_need_a_name(tmp_path):
    gds = draw(tmp_path / "tops.gds", tie=[(0, 0, 2, 1)], n_active=[(0, 2, 2, 5)], tops=("top", "other"))
    with pytest.raises(LayoutError, match="2 top cells"):
        latchup.judge(gds)
    worst, places = latchup.judge(gds, top="top")
    assert worst == pytest.approx(4.0, abs=0.03)
    with pytest.raises(LayoutError, match="no cell absent"):
        latchup.judge(gds, top="absent")
