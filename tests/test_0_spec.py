"""Layer 0: the specification (spec/targets.toml) and what is written from it, field by field: the block's SDC,
the Liberty limits of every corner file, the corner -> RC rules pairing, and the unmet list generated against
the reports' figures. Each check has planted cases where one item differs while the rest agree."""
from __future__ import annotations

import copy
import json
import os
import re
from pathlib import Path

import pytest

from adept_slice import figures, spec
from adept_slice.block import sdc
from adept_slice.block.sta import rc_rules
from adept_slice.paths import LIB_DIR, REPORTS
from adept_slice.reports import unmet
from adept_slice.verify import conform
from adept_slice.views.liberty import lib_path

DATA = spec.load()
VARIANTS = tuple(DATA["block"]["sdc"]["disable"])


def test_spec_names_the_kits_six_corners_and_files_that_exist():
    cs = spec.kit_corners()
    assert len(cs) == 6 and len({c.name for c in cs.values()}) == 6
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for key, c in cs.items():
        assert lib_path(key).is_file(), key
        assert (flow / DATA["rc"]["dir"] / c.rc).is_file(), (key, c.rc)
        assert c.lib in ("mos_tt", "mos_ss", "mos_ff") and c.family in (1.2, 1.5)
    assert set(DATA["rc"]["files"]) >= {c.rc for c in cs.values()}


def test_a_wrong_specification_is_one_clear_error(tmp_path):
    bad = copy.deepcopy(DATA)
    bad["corners"]["slow"]["rc"] = "nokit_rcx.rules"
    with pytest.raises(spec.SpecError, match=r"corner slow: RC rules 'nokit_rcx.rules' are not in \[rc.files\]"):
        spec.check(bad)
    bad = copy.deepcopy(DATA)
    del bad["block"]["sdc"]["derate_late"]
    with pytest.raises(spec.SpecError, match="block.sdc.derate_late"):
        spec.check(bad)
    bad = copy.deepcopy(DATA)
    bad["target"][0]["max"] = [1.0, 2.0]
    with pytest.raises(spec.SpecError, match=f"target {bad['target'][0]['id']}: max has 2 values"):
        spec.check(bad)
    f = tmp_path / "t.toml"
    f.write_text("[kit\n")
    with pytest.raises(spec.SpecError):
        spec.load(f)
    with pytest.raises(spec.SpecError, match="unknown corner 'nocorner'"):
        spec.corner("nocorner")


def test_drive_is_read_from_the_name():
    assert [spec.drive(n) for n in ("c2", "c2_x2", "hdr_lv_x4", "dly_1", "lctl_x2")] == [1, 2, 4, 1, 2]


# ------------------------------------------------------------------------------------------------ Liberty

@pytest.mark.parametrize("corner", list(spec.kit_corners()))
def test_liberty_limits_follow_the_specification_at_every_corner(corner):
    """Every corner file: default limits, max_transition on every input pin, max_capacitance on every timed
    output (the _1 value times the drive), tables ending at it."""
    assert conform.liberty_mismatches(lib_path(corner).read_text()) == []


def test_liberty_x2_outputs_are_not_capped_where_x1_are():
    text = lib_path("typ").read_text()
    caps = {c: [float(x) for x in re.findall(r"max_capacitance : (\S+);", b)] for c, b in conform._groups(text, 2, "cell")}
    for n in ("c2", "c2r", "acel", "lctl"):
        assert caps[n] and caps[n + "_x2"], n
        assert min(caps[n + "_x2"]) == pytest.approx(2 * max(caps[n])), n


def _first_timed_output(text: str) -> tuple[str, str, float]:
    for cell, body in conform._groups(text, 2, "cell"):
        for pin, pb in conform._groups(body, 4, "pin"):
            m = re.search(r"^      max_capacitance : (\S+);", pb, re.M)
            if m:
                return cell, pin, float(m.group(1))
    raise AssertionError("no output with max_capacitance")


@pytest.mark.parametrize("factor", (1.001, 0.999))
def test_one_pins_max_capacitance_off_is_caught_naming_the_pin(factor):
    """One output's max_capacitance just above (and just below) the specification's, the rest as written."""
    text = lib_path("slow").read_text()
    cell, pin, cap = _first_timed_output(text)
    i = text.index(f"  cell ({cell}) {{")
    j = text.index(f"    pin ({pin}) {{", i)
    k = text.index("max_capacitance : ", j)
    e = text.index(";", k)
    planted = text[:k] + f"max_capacitance : {cap * factor:.6g}" + text[e:]
    bad = conform.liberty_mismatches(planted)
    assert len(bad) == 2 and all(b.startswith(f"{cell}/{pin}: ") for b in bad), bad   # the value and the tables' end


def test_one_input_without_max_transition_and_a_wrong_default_are_caught():
    text = lib_path("fast").read_text()
    planted = text.replace("      max_transition : ", "      max_transition_was : ", 1)
    bad = conform.liberty_mismatches(planted)
    assert len(bad) == 1 and "0 max_transition" in bad[0], bad
    planted = re.sub(r"default_max_transition : \S+;", "default_max_transition : 2.5;", text)
    bad = conform.liberty_mismatches(planted)
    assert bad == ["library: default_max_transition 2.5, the specification gives 2.5074"], bad


# ------------------------------------------------------------------------------------------------ SDC

@pytest.mark.parametrize("variant", VARIANTS)
def test_sdc_as_written_agrees_with_the_specification(variant):
    assert conform.sdc_mismatches(sdc.text("top", variant, "typ", {1: 1.0, 2: 0.5}), variant) == []
    assert conform.sdc_mismatches(sdc.text("top", variant, "typ"), variant, final=False) == []


def _plant(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, (old, text)
    return text.replace(old, new)


def test_sdc_with_one_item_off_is_caught_naming_it():
    s = DATA["block"]["sdc"]
    step = s["derate_step"]
    good = sdc.text("top", "gated", "slow", {1: 1.2, 2: 0.6})
    cases = {
        "set_timing_derate -early": (f"set_timing_derate -early {s['derate_early']:g}",
                                     f"set_timing_derate -early {s['derate_early'] + step:g}"),
        "set_timing_derate -late": (f"set_timing_derate -late {s['derate_late']:g}",
                                    f"set_timing_derate -late {s['derate_late'] - step:g}"),
        "set_load": (f"set_load {sdc.values()['load']:g}", f"set_load {sdc.values()['load'] * 1.01:.6g}"),
        "set_input_transition": (f"set_input_transition {sdc.values()['input_transition']:g}",
                                 f"set_input_transition {sdc.values()['input_transition'] * 2:g}"),
        "latency set_max_delay": (f"set_max_delay {s['latency_max_ns']:g} -from [get_ports Rin]",
                                  f"set_max_delay {s['latency_max_ns'] + 1:g} -from [get_ports Rin]"),
        "set_disable_timing B -> ZC": ("set_disable_timing -from B -to ZC [get_cells {s*_ctl}]\n", ""),
        "bundling of stage 2": ("set_max_delay 0.6000 -from [get_pins s1_lat*/Q]",
                                "set_min_delay 0.6000 -from [get_pins s1_lat*/Q]"),
    }
    for what, (old, new) in cases.items():
        bad = conform.sdc_mismatches(_plant(good, old, new), "gated")
        assert len(bad) == 1 and bad[0].startswith(what.replace(" B -> ZC", " s*_ctl B -> ZC")), (what, bad)


# ------------------------------------------------------------------------------------------------ RC

def test_every_corner_pairs_with_its_rc_rules_and_a_swapped_one_is_caught():
    runs = {k: (str(rc_rules(k)), DATA["rc"]["model"]) for k in spec.kit_corners()}
    assert conform.rc_mismatches(runs) == []
    other = next(f for f in DATA["rc"]["files"] if f != spec.corner("slow").rc)
    swapped = dict(runs, slow=(str(rc_rules("slow").with_name(other)), DATA["rc"]["model"]))
    assert conform.rc_mismatches(swapped) == [f"corner slow: RC rules {other}, the specification pairs "
                                              f"{spec.corner('slow').rc}"]
    assert conform.rc_mismatches(dict(runs, fast=(runs["fast"][0], 1))) == \
        [f"corner fast: RC model 1, the specification gives {DATA['rc']['model']}"]
    del runs["typ_1p50V"]
    assert conform.rc_mismatches(runs) == ["corner typ_1p50V: no STA run"]


# ------------------------------------------------------------------------------------------------ unmet

def _spec_with(targets: list[dict], items: list[dict] = ()) -> dict:
    d = copy.deepcopy(DATA)
    d["target"], d["item"] = targets, list(items)
    spec.check(d)
    return d


def _reports(tmp_path: Path, name: str, figs: dict) -> Path:
    figures.save(tmp_path / f"{name}.md", figs, "test")
    return tmp_path


@pytest.mark.parametrize("bound,limit,inside,outside", [("max", 0.10, 0.0999, 0.1001), ("min", 2.0, 2.001, 1.999)])
def test_a_figure_just_past_its_target_flips_its_row(tmp_path, bound, limit, inside, outside):
    d = _spec_with([{"id": "t.one", "what": "a figure", "report": "r", "figures": ["a.x", "a.y"], bound: limit}])
    for x, want in ((inside, 0), (outside, 1)):
        rep = _reports(tmp_path, "r", {"a": {"x": x, "y": inside}})      # one figure moves, the other stays inside
        rows = unmet.unmet_targets(d, rep)
        assert len(rows) == want, (x, rows)
        if want:
            _, verdict, _ = rows[0]
            assert [f for f, _, ok in verdict if not ok] == ["a.x"]
            assert "**a.x " in unmet.text(d, rep, LIB_DIR)
    rep = _reports(tmp_path, "r", {"a": {"y": inside}})                   # not measured: not met
    assert len(unmet.unmet_targets(d, rep)) == 1
    assert "not measured: no reports/none.json" in unmet.text(
        _spec_with([{"id": "t.two", "what": "w", "report": "none", "figures": ["a"], "max": 1}]), rep, LIB_DIR)


def test_an_item_not_built_appears_and_a_built_one_does_not(tmp_path):
    items = [{"kind": "cell", "name": "nocell", "what": "a cell not drawn"},
             {"kind": "cell", "name": "c2", "what": "drawn"},
             {"kind": "case", "name": "nocase", "what": "a block case not run"},
             {"kind": "liberty", "name": "c2", "entry": "max_capacitance", "what": "in every file"},
             {"kind": "liberty", "name": "rlat", "entry": "setup_falling", "what": "not yet"},
             {"kind": "figure", "report": "r", "name": "a.z", "what": "not measured"}]
    d = _spec_with([], items)
    rep = _reports(tmp_path, "r", {"a": {"x": 1.0}})
    missing = [(i.kind, i.name) for i in unmet.missing_items(d, rep, LIB_DIR)]
    assert missing == [("cell", "nocell"), ("case", "nocase"), ("liberty", "rlat"), ("figure", "a.z")]
    text = unmet.text(d, rep, LIB_DIR)
    assert "| cell | nocell |" in text and "| cell | c2 |" not in text
    rep = _reports(tmp_path, "r", {"a": {"x": 1.0, "z": 2.0}})
    assert ("figure", "a.z") not in [(i.kind, i.name) for i in unmet.missing_items(d, rep, LIB_DIR)]


def test_the_committed_unmet_list_is_the_generated_one():
    """reports/unmet.md is written by `adept-slice unmet` from the specification and the committed figures; a
    hand edit or a figure changed without regenerating it fails here."""
    assert (REPORTS / "unmet.md").read_text() == unmet.text()


def test_every_target_reads_a_report_the_project_writes():
    made = {p.stem for p in REPORTS.glob("*.md")}
    for t in spec.targets():
        assert t.report in made, t.id
        got = figures.load(t.report)
        assert got is not None, f"{t.id}: reports/{t.report}.json missing"
        assert all(f in got for f in t.figures), (t.id, [f for f in t.figures if f not in got])


def test_figures_file_round_trips(tmp_path):
    figures.save(tmp_path / "x.md", {"a": {"b": 1.5, "c": float("nan")}, "d": "t"}, "cmd")
    data = json.loads((tmp_path / "x.json").read_text())
    assert data["command"] == "cmd" and data["figures"] == {"a.b": 1.5, "a.c": None, "d": "t"}
    assert figures.load("x", tmp_path) == {"a.b": 1.5, "a.c": None, "d": "t"}


def test_a_broken_specification_stops_the_command_line_in_one_line(tmp_path):
    import subprocess
    import sys
    from adept_slice.paths import ROOT
    bad = (ROOT / "spec" / "targets.toml").read_text().replace('rc = "IHP_rcx_patterns.rules"',
                                                                 'rc = "nokit_rcx.rules"', 1)
    f = tmp_path / "targets.toml"
    f.write_text(bad)
    p = subprocess.run([sys.executable, "-m", "adept_slice.cli", "unmet"], capture_output=True, text=True, cwd=ROOT,
                       env={**os.environ, "ADEPT_SLICE_SPEC": str(f)})
    assert p.returncode == 2 and p.stderr.strip().count("\n") == 0, p.stderr
    assert "corner typ: RC rules 'nokit_rcx.rules' are not in [rc.files]" in p.stderr
