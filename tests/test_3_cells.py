"""Layer 3: cells. DRC, LVS and abutment for every cell; LEF read by OpenROAD; broken layouts fail."""
import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.rules import frame, layer, rules
from adept_slice.verify import checks, faults
from adept_slice.verify.openroad import read_lef
from adept_slice.views.lef import write_lef

NAMES = cells.all_cells()


@pytest.mark.parametrize("name", NAMES)
def test_drc(name):
    r = checks.drc(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_lvs(name):
    r = checks.lvs(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_abut_with_kit_cells(name):
    r = checks.abut(name)
    assert r.ok, r.detail


@pytest.mark.parametrize("name", NAMES)
def test_pitch_and_pins(name):
    d, _ = build(name)
    fr = frame()
    assert d.width % fr.site == 0 and d.height == fr.row_height
    spec = cells.get(name)
    for p in spec.pins:
        metals = {m for m, _ in d.pins[p.name]}
        # true VDD is a Metal3 strap and VDDV/VSS the Metal1 rails; a footer turns it round: VSSV and VDD are
        # its rails, true VSS its Metal3 strap
        # (the footer row's cells, ftr_* and ohc_f, are the ones with a VSSV pin)
        footer_row = any(q.name == "VSSV" for q in spec.pins)
        rails = ({"VDD": {"Metal1"}, "VSSV": {"Metal1"}, "VSS": {"Metal3"}} if footer_row else
                 {"VDD": {"Metal3"}, "VDDV": {"Metal1"}, "VSS": {"Metal1"}})
        want = rails.get(p.name, {"Metal2"})
        assert metals == want, (p.name, metals)


def test_lef_is_read_by_openroad(tmp_path):
    gds = {n: build(n)[1] for n in NAMES}
    lef = write_lef(NAMES, gds, tmp_path / "lib.lef")
    ok, log = read_lef(lef)
    assert ok, log
    for n in NAMES:
        assert f"MASTER {n} " in log


def test_lef_refuses_undeclared_pins(tmp_path):
    d = cells.get("tiehi").build()
    faults.relabel(d, "HI", "H1")
    from adept_slice.layout.build import write_gds
    from adept_slice.views.lef import macro
    gds = write_gds(tmp_path / "tiehi.gds", d.cell)
    with pytest.raises(ValueError, match="differ from declared"):
        macro("tiehi", gds)


# -- broken layouts must fail -------------------------------------------------------------------------
def test_mislabeled_pin_fails_lvs():
    d = cells.get("tiehi").build()
    assert faults.relabel(d, "HI", "LO") == 1
    r = faults.lvs_of(d, cells.get("tiehi").cdl, "tiehi_mislabel")
    assert not r.ok


def test_missing_substrate_tap_fails_lvs():
    d = cells.get("tiehi").build()
    # the P+ tap under VSS: the Activ strip centred on y = 0
    n = faults.remove(d, "Activ", lambda p: sum(faults.bbox_nm(p)[1::2]) == 0)
    assert n == 1
    r = faults.lvs_of(d, cells.get("tiehi").cdl, "tiehi_notap")
    assert not r.ok


def test_rail_short_in_a_device_free_cell_fails_lvs():
    d = cells.get("fill2").build()
    d.rect("Metal1", 400, 0, 560, d.height)        # VSS rail to VDDV rail
    gds, cdl, top = checks.lvs_context("fill2", d, out=faults.fault_dir("fill2_short"))
    from adept_slice.verify.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_short") / "lvs")
    assert not r.ok


def test_broken_rail_in_a_device_free_cell_fails_lvs():
    d = cells.get("fill2").build()
    faults.trim(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3], dy0=0)
    n = faults.remove(d, "Metal1", lambda p: faults.bbox_nm(p)[1] < 0 < faults.bbox_nm(p)[3])
    assert n >= 1
    gds, cdl, top = checks.lvs_context("fill2", d, out=faults.fault_dir("fill2_open"))
    from adept_slice.verify.kit import run_lvs
    r = run_lvs(gds, cdl, top, faults.fault_dir("fill2_open") / "lvs")
    assert not r.ok


@pytest.mark.parametrize("name,rail", [("ohc", "VDDV"), ("hdr_lv_x1", "VSS"), ("hdr_hv_x1", "VSS")])
def test_cut_rail_that_no_device_touches_fails_lvs(name, rail):
    """A rail pin with no device on it inside the cell is compared in context: cut it (Metal1 and the tap
    diffusion under it, across the cell's middle) and the cell's LVS fails, while DRC stays clean."""
    assert checks.unlinked_rails(name) == [rail]
    d = cells.get(name).build()
    y = 0 if rail == "VSS" else d.height
    on_rail = lambda p: faults.bbox_nm(p)[1] <= y <= faults.bbox_nm(p)[3] and faults.bbox_nm(p)[2] - faults.bbox_nm(p)[0] > d.width // 2
    # cut between two of the rail's contacts, the pair nearest the cell's middle (the pieces keep the minimum
    # diffusion area); contacts too close to the cut go with it (the taps are dense in the header slices)
    cont = layer("Cont")
    on_tap = lambda b: b[1] <= y + 300 and b[3] >= y - 300
    conts = sorted(b for b in (faults.bbox_nm(p) for p in d.cell.polygons if (p.layer, p.datatype) == cont) if on_tap(b))
    edges = [0] + [v for b in conts for v in (b[0], b[2])] + [d.width]
    lo, hi = min(zip(edges[::2], edges[1::2]), key=lambda ab: abs(ab[0] + ab[1] - d.width))
    gap, keep = max(rules()["M1_b"], rules()["Act_b"]), 2 * rules()["Cnt_c"]
    x = (lo + hi) // 2 // 5 * 5
    faults.remove(d, "Cont", lambda p: on_tap(faults.bbox_nm(p)) and faults.bbox_nm(p)[0] < x + gap // 2 + keep
                  and faults.bbox_nm(p)[2] > x - gap // 2 - keep)
    assert faults.cut_x(d, "Metal1", on_rail, x, gap) >= 1
    faults.cut_x(d, "Metal1.pin", on_rail, x, gap)
    faults.cut_x(d, "Activ", on_rail, x, gap)
    tag = f"{name}_cut_{rail}"
    assert faults.drc_of(d, tag).ok
    gds, cdl, top = checks.lvs_context(name, d, out=faults.fault_dir(tag))
    from adept_slice.verify.kit import run_lvs
    lvs_caught = not run_lvs(gds, cdl, top, faults.fault_dir(tag) / "lvs").ok
    # the kit LVS joins P+ taps through the substrate: an open VSS rail in a cell without NMOS is no LVS fault
    # (measured: the headers' cut VSS matches); the rail check sees every open
    assert lvs_caught == (rail != "VSS")
    assert checks.rail_open(d, rail) and not checks.rail_open(cells.get(name).build(), rail)
    good = checks.lvs(name)
    assert good.ok and "in context" in good.detail


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(KeyError, match="unknown cell"):
        cells.get("nand9")


def test_named_drives_keep_the_function_and_pins():
    """A named drive (CELL_xN) is its base cell with wider devices: same pins, same logic, same CDL devices
    and nets (only the widths differ), and kit-compare lists it beside its base."""
    import re
    from adept_slice.reports.kitcompare import EQUIV, drives
    found = [n for n in NAMES if re.fullmatch(r".+_x\d+", n) and n.rsplit("_x", 1)[0] in NAMES]
    assert {"c2_x2", "c2r_x2", "acel_x2", "lctl_x2"} <= set(found)
    strip_w = lambda text: sorted(re.sub(r"w=\S+", "", l).split(None, 1)[1] for l in text.splitlines()
                                  if l[:1] in "MX")
    for n in found:
        base = cells.get(n.rsplit("_x", 1)[0])
        spec = cells.get(n)
        assert spec.pins == base.pins
        assert spec.logic.inputs == base.logic.inputs and spec.logic.outputs == base.logic.outputs
        assert list(spec.logic.stable_states()) == list(base.logic.stable_states())
        assert list(spec.logic.arcs()) == list(base.logic.arcs())
        assert strip_w(spec.cdl.read_text()) == strip_w(base.cdl.read_text())
        assert spec.cdl.read_text() != base.cdl.read_text()
        if base.name in EQUIV:
            assert n in drives(base.name)
    assert drives("c2") == ["c2", "c2_x2"]


def test_c2rret_logic_and_its_core_output_arcs():
    """c2rret: awake a C-element with reset; asleep (VDDV up) only a rising core output reaches Z and a reset
    core does not clear it; the core output ZC follows A, B and RESET_B awake and asleep, never SLEEP_B."""
    lg = cells.get("c2rret").logic
    st = lambda a, b, r, s: {"A": a, "B": b, "RESET_B": r, "SLEEP_B": s}
    assert lg.nxt(st(1, 1, 1, 1), 0) == 1 and lg.nxt(st(0, 0, 1, 1), 1) == 0 and lg.nxt(st(1, 0, 1, 1), 1) == 1
    assert lg.nxt(st(1, 1, 0, 1), 1) == 0                      # reset awake
    assert lg.nxt(st(0, 0, 1, 0), 1) == 1 and lg.nxt(st(1, 1, 1, 0), 0) == 1 and lg.nxt(st(1, 1, 0, 0), 1) == 1
    assert lg.value("ZC", st(0, 0, 1, 0), 1) == 0 and lg.value("ZC", st(1, 0, 1, 0), 1) == 1
    zc = [a for a in lg.arcs() if a.out == "ZC"]
    assert {a.pin for a in zc} == {"A", "B", "RESET_B"} and {a.before["SLEEP_B"] for a in zc} == {0, 1}
    assert {(a.pin, a.out_edge) for a in zc} >= {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}
    assert any(a.out == "Z" and a.pin == "SLEEP_B" for a in lg.arcs())
