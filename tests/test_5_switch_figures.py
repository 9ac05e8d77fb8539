"""Layer 5: the switch slices' figures held to benches of their own (adept_slice/sim/switchcheck.py).

Every slice (hdr_*, ftr_*) at the specification's device corners and the kit's 1.5 V corners: the extraction bench
(its own decks on the slice's rc extraction) against the schematic bench (the hand-written CDL, no extraction);
what sim/switch.py computes now, and the committed reports/switch.json and reports/switch.md, against the
extraction bench. The deliberate test bug of tests/fixtures/cases/c-switch-ron-doubled and the switch_*.patch
files of tests/fixtures/faults, each applied to a copy of the package, must be found, figure by figure, and
nothing else. The gates just inside and just past their limits on each side, and reports missing or garbled."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from adept_slice.paths import REPORTS
from adept_slice.sim import switchcheck as sc

FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASE = FIXTURES / "cases" / "c-switch-ron-doubled"
RESIM, WIRING, FLOOR = sc.tolerances()
FINDING = re.compile(r"^[^:]+: (\S+) (\S+) (on-resistance|off current|gate capacitance|area|Ron·area|Ron·Ioff) ")
FIGURE = {"on-resistance": "ron", "off current": "ioff", "gate capacitance": "cg", "area": "area",
          "Ron·area": "ron_area", "Ron·Ioff": "ron_ioff"}


def found(findings: list[str]) -> set[tuple[str, str, str]]:
    """(slice, corner, figure) of each finding; a finding that names none is an error of the check."""
    out = set()
    for f in findings:
        m = FINDING.match(f)
        assert m, f"a finding that names no slice, corner and figure: {f}"
        out.add((m.group(1), m.group(2), FIGURE[m.group(3)]))
    return out


@pytest.fixture(scope="module")
def ext():
    return sc.own("extraction")


@pytest.fixture(scope="module")
def sch():
    return sc.own("schematic")


# --------------------------------------------------------------------------------------------------------------
# the benches and the figures

def test_schematic_bench_gives_the_figures_the_case_states(sch):
    """The case's README states what a DC bench of the header's devices from its CDL gives at tt: the schematic
    bench gives the same to the ohm."""
    text = (CASE / "README.md").read_text()
    stated = {c: float(x) for x, c in re.findall(r"(\d+) Ω for\s+(hdr_\w+)", text)}
    assert set(stated) == {"hdr_lv_x1", "hdr_hv_x1"}, text
    for c, x in stated.items():
        assert round(sch["tt"][c]["ron"]) == x, (c, sch["tt"][c]["ron"], x)


def test_every_slice_and_corner_is_benched(ext, sch):
    assert set(ext) == set(sch) == set(sc.corners()) and len(ext) == 7
    for k in ext:
        assert set(ext[k]) == set(sch[k]) == set(sc.slices()) and len(ext[k]) == 12, k


def test_extraction_bench_lies_above_the_schematic_by_the_wiring(ext, sch):
    assert sc.against_schematic(ext, sch) == []


def test_switch_bench_figures_now_agree_with_the_own_bench(ext):
    """sim/switch.py as it is, every slice at every corner: Ron, Ioff, Cg and the slice's area."""
    now = sc.switch_figures()
    assert set(now) == set(ext) and all(set(now[k]) == set(ext[k]) for k in now)
    assert sc.compare(now, ext, "sim/switch.py") == []


def test_committed_switch_report_agrees_with_the_own_bench(ext):
    """reports/switch.json (Ron, Ioff at tt and tt125, area) and the slice tables of reports/switch.md (Ron, Ioff,
    Cg, area, Ron·area, Ron·Ioff at every corner the report gives)."""
    assert sc.check_committed(ext) == []


def test_deliberate_ron_doubling_is_found_and_named(ext, tmp_path):
    """tests/fixtures/cases/c-switch-ron-doubled: sim/switch.py from a copy with switch.patch applied. Every
    header slice's on-resistance at tt is found (the case's 5096 Ω of hdr_lv_x1 among them), nothing else."""
    bad = sc.switch_figures_patched(CASE / "switch.patch", keys=["tt"], work=tmp_path)
    findings = sc.compare(bad, ext, "sim/switch.py, c-switch-ron-doubled")
    headers = [c for c in sc.slices() if c.startswith("hdr_")]
    assert found(findings) == {(c, "tt", "ron") for c in headers}, findings
    assert round(bad["tt"]["hdr_lv_x1"]["ron"]) == 2 * round(ext["tt"]["hdr_lv_x1"]["ron"]), bad["tt"]["hdr_lv_x1"]
    assert any(f.startswith("sim/switch.py, c-switch-ron-doubled: hdr_lv_x1 tt on-resistance") for f in findings)


FAULTS = {"switch_ioff_doubled": ("hdr_", "ioff"), "switch_cg_halved": ("hdr_", "cg"),
          "switch_footer_ron_doubled": ("ftr_", "ron"), "switch_footer_gate_edge_swapped": ("ftr_", "cg"),
          "switch_ioff_rail_not_collapsed": ("hdr_", "ioff")}


def test_every_switch_fault_file_is_tried():
    assert sorted(p.stem for p in (FIXTURES / "faults").glob("switch_*.patch")) == sorted(FAULTS)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_switch_bench_bug_is_found_and_named(ext, tmp_path, fault):
    """Each deliberate test bug of sim/switch.py: the figure it damages is found for every slice of its kind at
    tt, and no other figure."""
    prefix, fig = FAULTS[fault]
    bad = sc.switch_figures_patched(FIXTURES / "faults" / f"{fault}.patch", keys=["tt"], work=tmp_path)
    findings = sc.compare(bad, ext, f"sim/switch.py, {fault}")
    assert found(findings) == {(c, "tt", fig) for c in sc.slices() if c.startswith(prefix)}, findings


# --------------------------------------------------------------------------------------------------------------
# the gates, on stated figures

@pytest.mark.parametrize("ref", [2548.05, 1.58e-11, 2.976e-15], ids=["ron", "ioff", "cg"])
@pytest.mark.parametrize("factor, ok", [(1 + RESIM * 0.99, True), (1 + RESIM * 1.01, False),
                                        (1 - RESIM * 0.99, True), (1 - RESIM * 1.01, False)],
                         ids=["above-inside", "above-past", "below-inside", "below-past"])
def test_agreement_gate_just_inside_and_past_either_side(ref, factor, ok):
    assert sc.within(ref, ref * factor, RESIM) is ok


@pytest.mark.parametrize("off, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)],
                         ids=["above-inside", "above-past", "below-inside", "below-past"])
def test_off_current_floor_just_inside_and_past_either_side(off, ok):
    """A current of 17 fA (tolerance × current below the floor): within the floor of it either way agrees."""
    ref = 17e-15
    assert RESIM * ref < FLOOR
    assert sc.within(ref, ref + off * FLOOR, RESIM, FLOOR) is ok
    # through compare(): the floor applies to off currents, not to a figure in ohms
    got = {"tt": {"ftr_hv_x4": {"ioff": ref + off * FLOOR}}}
    assert (sc.compare(got, {"tt": {"ftr_hv_x4": {"ioff": ref}}}, "t") == []) is ok


def test_no_number_never_agrees():
    for bad in (None, float("nan"), float("inf"), True, "2548"):
        assert not sc.within(2548.0, bad, RESIM)
        assert not sc.wired(2548.0, bad, RESIM, WIRING)
    assert not sc.within(0.0, 0.0, RESIM)


@pytest.mark.parametrize("factor, bounded, ok", [
    (1 + WIRING * 0.99, True, True), (1 + WIRING * 1.01, True, False),
    (1 - RESIM * 0.99, True, True), (1 - RESIM * 1.01, True, False),
    (1 + 100 * WIRING, False, True), (1 - RESIM * 1.01, False, False)],
    ids=["above-inside", "above-past", "below-inside", "below-past", "ioff-far-above", "ioff-below-past"])
def test_wiring_gate_just_inside_and_past_either_side(factor, bounded, ok):
    assert sc.wired(100.0, 100.0 * factor, RESIM, WIRING if bounded else None) is ok
    fig = "ron" if bounded else "ioff"
    findings = sc.against_schematic({"tt": {"hdr_lv_x1": {"ron": 100.0, "ioff": 100.0, "cg": 100.0, fig: 100.0 * factor}}},
                                    {"tt": {"hdr_lv_x1": {"ron": 100.0, "ioff": 100.0, "cg": 100.0}}})
    assert (findings == []) is ok, findings
    assert ok or found(findings) == {("hdr_lv_x1", "tt", fig)}


def test_compare_names_each_figure_off_and_each_figure_no_bench_holds():
    ref = {"tt": {"hdr_lv_x1": {"ron": 2548.0, "ioff": 1.58e-11, "cg": 2.976e-15, "area": 9.072}}}
    got = {"tt": {"hdr_lv_x1": {"ron": 2548.0, "ioff": 3.16e-11, "cg": 2.976e-15, "area": 9.072,
                                "ron_area": 2548.0 * 9.072 * 2}}}
    assert found(sc.compare(got, ref, "t")) == {("hdr_lv_x1", "tt", "ioff"), ("hdr_lv_x1", "tt", "ron_area")}
    assert sc.compare({"tt": {"hdr_lv_x1": {"ioff_vddv1": 1e-16}}}, ref, "t") == \
        ["t: hdr_lv_x1 tt ioff_vddv1: no bench holds this figure"]
    assert "the bench has no figure" in sc.compare({"ss": {"hdr_lv_x1": {"ron": 2813.0}}}, ref, "t")[0]
    assert "is no figure" in sc.compare({"tt": {"hdr_lv_x1": {"ron": "2548"}}}, ref, "t")[0]


# --------------------------------------------------------------------------------------------------------------
# the committed report missing or garbled (copies; the reference taken from the report's own tables)

@pytest.fixture
def copies(tmp_path):
    j, m = tmp_path / "switch.json", tmp_path / "switch.md"
    shutil.copy(REPORTS / "switch.json", j)
    shutil.copy(REPORTS / "switch.md", m)
    return j, m


@pytest.fixture(scope="module")
def as_reported():
    """The report's own tables as the reference: the copies agree with it as they stand."""
    ref = sc.committed_md(REPORTS / "switch.md")
    return ref


def test_report_copies_agree_with_their_own_tables(copies, as_reported):
    assert sc.check_committed(as_reported, *copies) == []


@pytest.mark.parametrize("which", ["json", "md"])
def test_missing_report_fails(copies, as_reported, which):
    j, m = copies
    (j if which == "json" else m).unlink()
    got = sc.check_committed(as_reported, j, m)
    assert len(got) == 1 and "is missing" in got[0] and got[0].startswith(f"reports/switch.{which}"), got


def test_garbled_json_fails(copies, as_reported):
    j, m = copies
    j.write_text(j.read_text()[:200])
    assert any("is no report's figures" in f for f in sc.check_committed(as_reported, j, m))
    j.write_text(json.dumps({"command": "x", "figures": []}))
    assert any("is no report's figures" in f for f in sc.check_committed(as_reported, j, m))


def test_json_figure_removed_or_no_number_fails(copies, as_reported):
    j, m = copies
    data = json.loads(j.read_text())
    del data["figures"]["slices.hdr_hv_x2.tt125.ron_ohm"]
    j.write_text(json.dumps(data))
    got = sc.check_committed(as_reported, j, m)
    assert len(got) == 1 and "slices.hdr_hv_x2.tt125.ron_ohm" in got[0], got
    data = json.loads((REPORTS / "switch.json").read_text())
    data["figures"]["slices.ftr_lv_x2.tt.ioff_vssv1_pA"] = "90.6"
    j.write_text(json.dumps(data))
    got = sc.check_committed(as_reported, j, m)
    assert found(got) == {("ftr_lv_x2", "tt", "ioff")} and "is no figure" in got[0], got


def test_json_figure_no_bench_holds_fails_and_the_unheld_ones_are_said(copies, as_reported):
    """A figure the json gains that no bench holds fails, naming it; the off current at the switched rail's own
    supply (said not held) does not."""
    j, m = copies
    data = json.loads(j.read_text())
    data["figures"]["slices.hdr_lv_x1.tt.ioff_vddv1_pA"] = 0.000375
    data["figures"]["slices.ftr_lv_x1.tt.ioff_vssv0_pA"] = 0.0
    j.write_text(json.dumps(data))
    assert sc.check_committed(as_reported, j, m) == []
    data["figures"]["slices.hdr_lv_x1.tt.ron_mohm"] = 2548050.0
    data["figures"]["slices.hdr_lv_x1.pitch_um"] = 2.4
    j.write_text(json.dumps(data))
    got = sc.check_committed(as_reported, j, m)
    assert sorted(got) == ["reports/switch.json: hdr_lv_x1 pitch_um: no bench holds this figure",
                           "reports/switch.json: hdr_lv_x1 tt ron_mohm: no bench holds this figure"], got


def test_json_figure_doubled_fails(copies, as_reported):
    j, m = copies
    data = json.loads(j.read_text())
    data["figures"]["slices.hdr_lv_x1.tt.ron_ohm"] *= 2
    j.write_text(json.dumps(data))
    assert found(sc.check_committed(as_reported, j, m)) == {("hdr_lv_x1", "tt", "ron")}


def _md_row(m: Path, cell: str, corner: str) -> str:
    return next(l for l in m.read_text().splitlines() if l.startswith(f"| {cell} | {corner} |"))


def test_md_number_garbled_fails(copies, as_reported):
    j, m = copies
    row = _md_row(m, "ftr_hv_x4", "ss")
    cells = row.split(" | ")
    cells[5] = "8.4l"                    # the Cg column of the footer table
    m.write_text(m.read_text().replace(row, " | ".join(cells)))
    got = sc.check_committed(as_reported, j, m)
    assert len(got) == 1 and "'8.4l' is no number" in got[0], got


def test_md_row_removed_fails(copies, as_reported):
    j, m = copies
    row = _md_row(m, "hdr_hv_x1", "typ_1p50V_25C")
    m.write_text(m.read_text().replace(row + "\n", ""))
    got = sc.check_committed(as_reported, j, m)
    assert len(got) == 1 and "hdr_hv_x1 typ_1p50V_25C" in got[0], got


def test_md_cg_halved_fails(copies, as_reported):
    j, m = copies
    row = _md_row(m, "hdr_lv_x4", "ff")
    cells = row.split(" | ")
    cells[5] = f"{float(cells[5]) / 2:.2f}"
    m.write_text(m.read_text().replace(row, " | ".join(cells)))
    assert found(sc.check_committed(as_reported, j, m)) == {("hdr_lv_x4", "ff", "cg")}


def test_md_without_slice_tables_fails(copies, as_reported):
    j, m = copies
    m.write_text(m.read_text().replace("| Ron Ω |", "| R |"))
    got = sc.check_committed(as_reported, j, m)
    assert len(got) == 1 and "no slice table" in got[0], got
