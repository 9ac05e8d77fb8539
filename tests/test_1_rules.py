"""Layer 1: the rules table reads the kit, the frame refuses bad values."""
import json
import re

import pytest

from adept_slice.layout.rules import RULE_JSON, STDCELL, Frame, FrameError, frame, kit_path, layer, rules


def test_values_come_from_the_kit_json():
    raw = json.loads(kit_path(*RULE_JSON).read_text())["drc_rules"]
    r = rules()
    for key in ("NW_b1", "M1_a", "Cnt_a", "Gat_a4", "pSD_i", "Mn_b"):
        assert r[key] == round(raw[key] * 1000)
    assert frame().grid == round(raw["grid"] * 1000) == 5


def test_unknown_rule_is_an_error():
    with pytest.raises(KeyError, match="not in"):
        rules()["NO_SUCH_RULE"]


def test_frame_matches_the_kit_site_and_rails():
    lef = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(r"^SITE\s+CoreSite.*?SIZE\s+([\d.]+) BY ([\d.]+)", lef, re.S | re.M)
    fr = frame()
    assert (fr.site, fr.row_height) == (round(float(m.group(1)) * 1000), round(float(m.group(2)) * 1000))
    cells = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    inv = cells[cells.index("MACRO sg13g2_inv_1"):]
    vdd = re.search(r"PIN VDD.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", inv, re.S)
    assert round((float(vdd.group(4)) - float(vdd.group(2))) * 1000) == fr.rail_width
    assert fr.rail_width >= rules()["M1_a"]


def test_metal2_tracks_are_the_routers():
    import os
    from pathlib import Path
    tcl = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "make_tracks.tcl").read_text()
    line = next(l for l in tcl.splitlines() if l.split()[:2] == ["make_tracks", "Metal2"])
    tok = line.split()
    fr = frame()
    assert fr.m2_pitch == round(float(tok[tok.index("-x_pitch") + 1]) * 1000)
    assert fr.m2_offset == round(float(tok[tok.index("-x_offset") + 1]) * 1000)


@pytest.mark.parametrize("bad", [1, 470, 500, 0, -480])
def test_width_not_a_site_multiple_is_refused(bad):
    with pytest.raises(FrameError, match="multiple"):
        frame().check_width(bad)


def test_off_grid_coordinates_are_refused():
    with pytest.raises(FrameError, match="grid"):
        frame().check_grid(0, 1002)
    with pytest.raises(FrameError, match="grid"):
        Frame(grid=5, strap_x=481)


def test_layers_come_from_the_kit_layer_table():
    assert layer("Activ") == (1, 0)
    assert layer("Metal1.text") == (8, 25)
    assert layer("prBoundary.boundary") == (189, 4)
    with pytest.raises(KeyError):
        layer("NoSuchLayer")
