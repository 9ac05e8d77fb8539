"""No cell of ours is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of every cell, freshly drawn, against
every cell of the kit's standard-cell GDS, as drawn and mirrored, aligned at their boundaries. Planted cases: a
kit cell's geometry (a copy in tmp_path) in place of one of our drawings, as drawn and mirrored, is found equal;
a copy one database unit off on any one of the three layers is not."""
from __future__ import annotations

import gdstk
import pytest

from adept_slice.layout import cells
from adept_slice.layout.rules import STDCELL, kit_path, layer
from adept_slice.verify import xor

KIT_GDS = kit_path(*STDCELL, "gds", "sg13g2_stdcell.gds")
KIT_CELL = "sg13g2_nand2_1"     # not mirror-symmetric on the three layers (checked below)
STANDIN = "c2"                  # the cell of ours whose drawing the planted copies replace


def test_no_cell_of_ours_equals_a_kit_cell():
    r = xor.xor_cells()
    kit = {c.name for c in gdstk.read_gds(str(KIT_GDS)).cells}
    assert set(r.ours) == set(cells.all_cells()) and set(r.kit) == kit and len(kit) > 0
    assert len(r.pairs) == len(r.ours) * len(r.kit) * 2
    print(r.detail)
    for n, p in sorted(r.closest_per_cell().items(), key=lambda kv: kv[1].fraction):
        print(f"  {p}")
    assert r.ok, r.detail
    assert r.closest.fraction > 0


def _kit_copy(tmp_path, name: str, mirrored: bool, nudge: str | None = None):
    """Deliberate test bug: a GDS in tmp_path whose cell `name` is a copy of the kit cell KIT_CELL (mirrored x to
    -x if asked), moved off the origin (the XOR aligns boundaries); with `nudge`, one shape of that layer moved
    by one database unit. The kit cell is copied here only, never into the product."""
    src = next(c for c in gdstk.read_gds(str(KIT_GDS)).cells if c.name == KIT_CELL)
    # x_reflection mirrors y; with a half turn the copy is mirrored x to -x
    cp = src.copy(name, translation=(3.0, 7.56), rotation=3.141592653589793 if mirrored else 0,
                  x_reflection=mirrored)
    if nudge:
        lay, dt = layer(nudge)
        poly = next(p for p in cp.polygons if (p.layer, p.datatype) == (lay, dt))
        poly.translate(0.001, 0)
    lib = gdstk.Library("planted", unit=1e-6, precision=1e-9)
    lib.add(cp)
    path = tmp_path / f"{name}_{'m' if mirrored else 'r'}_{nudge or 'copy'}.gds"
    lib.write_gds(str(path))
    return path


def test_kit_cell_is_not_mirror_symmetric():
    """The mirrored planted copy only tells the mirrors apart if the kit cell differs from its mirror image."""
    regions, mirrored = xor.kit_cells()[KIT_CELL]
    assert any(not (a ^ b).is_empty() for a, b in zip(regions, mirrored))


@pytest.mark.parametrize("mirrored", [False, True])
def test_a_kit_cell_in_place_of_ours_is_found_equal(tmp_path, mirrored):
    r = xor.xor_cells([STANDIN], gds={STANDIN: _kit_copy(tmp_path, STANDIN, mirrored)})
    assert not r.ok
    assert [(p.ours, p.kit, p.mirrored) for p in r.equal] == [(STANDIN, KIT_CELL, mirrored)], r.detail
    assert r.closest.equal and r.closest.fraction == 0
    # the other mirror of the same kit cell is not equal
    other = next(p for p in r.pairs if p.kit == KIT_CELL and p.mirrored != mirrored)
    assert not other.equal


@pytest.mark.parametrize("nudge", xor.LAYERS)
def test_a_kit_copy_one_unit_off_on_one_layer_is_not_equal(tmp_path, nudge):
    r = xor.xor_cells([STANDIN], gds={STANDIN: _kit_copy(tmp_path, STANDIN, False, nudge)})
    assert r.ok, r.detail
    p = r.closest
    assert (p.kit, p.mirrored) == (KIT_CELL, False) and 0 < p.fraction < 0.01
    assert p.empty == tuple(l != nudge for l in xor.LAYERS), p


def _pair(kit: str, xor_nm2: int) -> xor.Pair:
    return xor.Pair("c2", kit, False, (xor_nm2, 0, 0), (1000, 1000, 1000), (xor_nm2 == 0, True, True))


def test_closest_is_the_least_fraction_in_either_order():
    near, far = _pair("sg13g2_a", 300), _pair("sg13g2_b", 2400)
    assert xor.closest([near, far]) == near and xor.closest([far, near]) == near
    assert near.fraction == pytest.approx(0.1) and far.fraction == pytest.approx(0.8)
    assert xor.closest([]) is None
    empty = xor.XorResult([], ("c2",), ())
    assert not empty.ok                                 # nothing compared is no pass


def test_a_drawing_that_cannot_be_read_is_an_error(tmp_path):
    lib = gdstk.Library("planted", unit=1e-6, precision=1e-9)
    c = gdstk.Cell("other")
    c.add(gdstk.rectangle((0, 0), (1, 1), *layer("Metal1")))
    lib.add(c)
    path = tmp_path / "other.gds"
    lib.write_gds(str(path))
    with pytest.raises(xor.XorError, match="has no cell c2"):
        xor.xor_cells(["c2"], gds={"c2": path})
    with pytest.raises(xor.XorError, match="no prBoundary.boundary"):
        xor.xor_cells(["other"], gds={"other": path})
