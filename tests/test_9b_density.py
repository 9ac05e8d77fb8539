"""Layer 9b: density after fill. The routed ungated FIFO filled with the kit's and ORFS' fill, the kit
density deck read rule by rule, the filled block still clean under every other DRC table; the fill step's
pieces (DEF FILLS, the temporary seal ring) on small cases."""
from pathlib import Path

import pytest

from adept_slice.block import density
from adept_slice.paths import BUILD


def _routed_ungated() -> tuple[Path, str, Path]:
    d = BUILD / "block" / "fifo4" / "ungated" / "pnr"
    gds = d / "fifo4_ungated.gds"
    if not (gds.is_file() and gds.with_suffix(".odb").is_file()):
        from adept_slice.block.run import Variant, run_variant
        run_variant(Variant("fifo4", "ungated"), jobs=2, benches=())
    return gds, "fifo4_ungated", gds.with_suffix(".odb")


@pytest.fixture(scope="module")
def filled():
    gds, top, odb = _routed_ungated()
    before = gds.read_bytes()
    r = density.fill_and_check(gds, top, odb, BUILD / "block" / "fifo4" / "ungated" / "density_test", jobs=2)
    assert gds.read_bytes() == before          # the unfilled GDS (LVS, extraction) is left as it was
    return r


def test_filled_block_keeps_every_other_drc_table_clean(filled):
    assert Path(filled.gds).is_file() and filled.gds != filled.unfilled
    assert filled.drc.ok, filled.drc.counts
    assert filled.metal_fill == "openroad"
    # fill went in on the front end (kit filler) and on metals (OpenROAD density_fill)
    assert filled.fills.get("1/22", 0) > 0 and filled.fills.get("5/22", 0) > 0
    assert sum(n for k, n in filled.fills.items() if k not in ("1/22", "5/22")) > 0


def test_density_result_names_every_rule_with_a_figure(filled):
    names = [r.rule for r in filled.rules]
    assert names == [r["rule"] for r in density.density_rules()]
    for must in ("AFil.g", "GFil.g", "M1.j", "M5.k", "M3Fil.h", "TM2.c", "LBE.i", "Slt.i_M1"):
        assert must in names
    for r in filled.rules:
        assert r.status in ("pass", "FAIL", "not evaluable"), r
        if r.kind != "slit":
            assert r.measured is not None and 0.0 <= r.measured <= 1.0, r
            assert r.status != "pass" or (r.measured >= r.limit if r.bound == "min" else r.measured <= r.limit), r
            if r.kind == "global":       # a failing global rule is below/above its limit by the deck's figure
                assert r.status != "FAIL" or (r.measured < r.limit if r.bound == "min" else r.measured > r.limit)
        else:
            assert r.status == "pass" or r.markers > 0
    # a block of ~65 µm cannot hold an 800 µm window: those rules say so instead of passing
    assert filled.block_um[0] < 800 and "M2Fil.h" in filled.not_evaluable
    # fill never lowers a layer's density
    for r in filled.rules:
        if r.kind == "global":
            assert r.measured >= r.before - 1e-9, r
    assert filled.chip_area_um2 == pytest.approx(filled.block_um[0] * filled.block_um[1], rel=1e-3)


def test_density_table_lists_each_rule(filled):
    md = density.density_table({"ungated": filled})
    assert md.startswith("## Density after fill")
    for r in filled.rules:
        assert f"| {r.rule} |" in md
    assert "DRC, all other tables, filled | clean" in md


def test_def_fills_are_read(tmp_path):
    d = tmp_path / "x.def"
    d.write_text("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nFILLS 2 ;\n"
                 "    - LAYER Metal2 RECT ( 100 200 ) ( 2100 5200 ) ;\n"
                 "    - LAYER Metal3 + OPC POLYGON ( 0 0 ) ( 10 0 ) ( 10 10 ) ;\nEND FILLS\nEND DESIGN\n")
    got = density.def_fills(d)
    assert got[0] == ("Metal2", [(100, 200), (2100, 200), (2100, 5200), (100, 5200)])
    assert got[1] == ("Metal3", [(0, 0), (10, 0), (10, 10)])
    d.write_text("FILLS 1 ;\n    - VIA Via1 ( 0 0 ) ;\nEND FILLS\n")
    with pytest.raises(density.DensityError, match="not understood"):
        density.def_fills(d)


def test_kit_filler_fills_inside_the_block_only(tmp_path):
    """The temporary seal ring bounds the kit filler to the block's extent and leaves nothing behind."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 30000, 30000))      # an empty 30 µm block
    src = tmp_path / "blk.gds"
    ly.write(str(src))
    ringed = tmp_path / "ringed.gds"
    ring, _ = density._prepare(src, "blk", None, ringed)
    assert ring
    raw = tmp_path / "raw.gds"
    density.kit_fill(ringed, raw, tmp_path, metal=True)
    out = tmp_path / "filled.gds"
    fills = density._finish(raw, "blk", out, ring, src)
    assert fills.get("1/22", 0) > 0 and fills.get("8/22", 0) > 0
    got = db.Layout()
    got.read(str(out))
    c = got.cell("blk")
    assert got.find_layer(39, 0) is None or db.Region(c.begin_shapes_rec(got.find_layer(39, 0))).is_empty()
    assert c.bbox() == db.Box(0, 0, 30000, 30000)


def test_bad_calls_are_clear_errors(tmp_path):
    with pytest.raises(ValueError, match="needs the routed ODB"):
        density.fill_and_check(tmp_path / "x.gds", "x", None, tmp_path / "o", metal="openroad")
    with pytest.raises(ValueError, match="'openroad' or 'kit'"):
        density.fill_and_check(tmp_path / "x.gds", "x", None, tmp_path / "o", metal="magic")
