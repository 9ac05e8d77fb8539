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
    """Every corner file: default limits, max_transition on every input pin, on every timed output the
    max_capacitance its transition tables give at every corner (at most the kit's value times the drive), tables
    ending at the kit's value."""
    assert conform.liberty_mismatches(lib_path(corner).read_text()) == []


LIBS = {k: lib_path(k).read_text() for k in spec.kit_corners()}
BUG = "/* deliberate test bug: {} */\n"


def test_each_timed_output_has_one_max_capacitance_in_all_six_files_within_the_kits():
    """One value per output in all six files, at most the kit's 0.3 pF times the drive, below it exactly where a
    transition reaches max_transition within it."""
    limits = conform.output_limits(LIBS)
    kit = DATA["liberty"]["max_capacitance_x1_pf"]
    assert limits
    for (cell, pin), lim in limits.items():
        written = {conform.written_max_capacitance(t, cell, pin) for t in LIBS.values()}
        assert len(written) == 1, (cell, pin, written)
        w = written.pop()
        assert w <= kit * spec.drive(cell) and w == pytest.approx(lim.value, rel=1e-9), (cell, pin, w, lim)
        assert (w < kit * spec.drive(cell)) == (lim.exact is not None and lim.exact < kit * spec.drive(cell)), \
            (cell, pin, w, lim)


def _replace_limit(text: str, cell: str, pin: str, value: str, why: str) -> str:
    i = text.index(f"\n  cell ({cell}) {{\n")
    j = text.index(f"\n    pin ({pin}) {{\n", i)
    k = text.index("max_capacitance : ", j)
    e = text.index(";", k)
    return BUG.format(why) + text[:k] + f"max_capacitance : {value}" + text[e:]


def _first_timed_output(text: str) -> tuple[str, str, float]:
    for cell, body in conform._groups(text, 2, "cell"):
        for pin, pb in conform._groups(body, 4, "pin"):
            m = re.search(r"^      max_capacitance : (\S+);", pb, re.M)
            if m:
                return cell, pin, float(m.group(1))
    raise AssertionError("no output with max_capacitance")


@pytest.mark.parametrize("factor,caught", [(1 + 5e-5, False), (1 - 5e-5, False), (1.001, True), (0.999, True)])
def test_one_pins_max_capacitance_off_is_caught_naming_the_pin(factor, caught):
    """One output's max_capacitance just past its derived value (above and below) is caught, naming the pin,
    the rest as written; within the written precision (just inside, both sides) it is not."""
    text = LIBS["slow"]
    cell, pin, cap = _first_timed_output(text)
    planted = _replace_limit(text, cell, pin, f"{cap * factor:.7g}", f"{cell}/{pin} max_capacitance x {factor}")
    bad = conform.liberty_mismatches(planted, others=LIBS)
    if caught:
        assert len(bad) == 1 and bad[0].startswith(f"{cell}/{pin}: max_capacitance "), bad
    else:
        assert bad == [], bad


def test_the_kits_value_on_an_output_it_cannot_drive_is_caught():
    """The kit's 0.3 pF written back on c2's Z (which reaches max_transition below it at the slow corner) in one
    file is caught, naming the pin and where the transition reaches the limit."""
    kit = DATA["liberty"]["max_capacitance_x1_pf"]
    planted = _replace_limit(LIBS["typ"], "c2", "Z", f"{kit:g}", "the kit's max_capacitance on c2/Z")
    bad = conform.liberty_mismatches(planted, others=LIBS)
    assert len(bad) == 1 and bad[0].startswith("c2/Z: max_capacitance 0.3, the tables give ") and " at slow" in bad[0], bad


def _scale_binding_row(text: str, cell: str, pin: str, binding: tuple, factor: float) -> str:
    """The binding transition row of an output (one row of one table) times `factor`."""
    _, rp, wh, edge, slew = binding
    i = text.index(f"\n  cell ({cell}) {{\n")
    i = text.index(f"\n    pin ({pin}) {{\n", i)
    end = text.index("\n    }\n", i)
    pos = i
    while True:
        t = text.index("      timing () {", pos, end)
        g = text[t:text.index("\n      }", t)]
        if f'related_pin : "{rp}";' in g and ((f'when : "{wh}";' in g) if wh else "when :" not in g):
            break
        pos = t + 1
    k = text.index(f"{edge}_transition (", t)
    slews = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', text[k:]).group(1).split(",")]
    v = text.index("values (", k)
    q = v
    for _ in range(2 * slews.index(slew) + 1):
        q = text.index('"', q + 1)
    q2 = text.index('"', q + 1)
    row = ", ".join(f"{float(x) * factor:.5g}" for x in text[q + 1:q2].split(","))
    return BUG.format(f"{cell}/{pin} binding transition row x {factor}") + text[:q + 1] + row + text[q2:]


@pytest.mark.parametrize("factor", (1.01, 0.99))
def test_a_transition_table_that_moves_the_limit_is_caught(factor):
    """The slow corner's binding transition row of c2/Z 1 % slower (the tables then give a lower limit than the
    one written) or 1 % faster (a higher one): the written max_capacitance is caught in that file and in the
    others, which keep their tables."""
    lim = conform.output_limits(LIBS)[("c2", "Z")]
    corner = lim.binding[0]
    planted = _scale_binding_row(LIBS[corner], "c2", "Z", lim.binding, factor)
    moved = conform.output_limits(dict(LIBS, **{corner: planted}))[("c2", "Z")]
    assert (moved.value < lim.value) if factor > 1 else (moved.value > lim.value), (lim, moved)
    bad = conform.liberty_mismatches(planted, others=LIBS)
    assert len(bad) == 1 and bad[0].startswith("c2/Z: max_capacitance "), bad
    other = next(k for k in LIBS if k != corner)
    bad = conform.liberty_mismatches(LIBS[other], others=dict(LIBS, **{corner: planted}))
    assert len(bad) == 1 and bad[0].startswith("c2/Z: max_capacitance "), bad


def test_tables_that_end_short_of_the_kits_value_are_caught():
    """One table of a non-binding corner whose load index ends at 0.29 pF instead of the kit's 0.3 pF."""
    text = LIBS["fast"]
    i = text.index("  cell (c2) {")
    k = text.index('index_2 ("', text.index("rise_transition (", i))
    e = text.index('")', k)
    idx = text[k + len('index_2 ("'):e].split(", ")
    planted = BUG.format("c2 rise_transition index ending at 0.29") + text[:k] + 'index_2 ("' + \
        ", ".join(idx[:-1] + ["0.29"]) + text[e:]
    bad = conform.liberty_mismatches(planted, others=LIBS)
    assert len(bad) == 1 and bad[0].startswith("c2/Z: tables end at 0.29 pF"), bad


def test_one_input_without_max_transition_and_a_wrong_default_are_caught():
    text = LIBS["fast"]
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


def test_a_check_is_listed_until_its_test_exists(tmp_path):
    here = "tests/test_0_spec.py::test_a_check_is_listed_until_its_test_exists"
    items = [{"kind": "check", "name": "made", "what": "this test", "test": here},
             {"kind": "check", "name": "not.made", "what": "a test not written", "test": here + "_not_yet"},
             {"kind": "check", "name": "no.file", "what": "a file not written", "test": "tests/nofile.py::test_x"}]
    d = _spec_with([], items)
    missing = [i.name for i in unmet.missing_items(d, tmp_path, LIB_DIR)]
    assert missing == ["not.made", "no.file"]
    assert "| check | not.made | a test not written |" in unmet.text(d, tmp_path, LIB_DIR)
    for bad in ("", "test_x", "tests/x.py", "tests/x.py::x", "lib/x.py::test_x"):
        with pytest.raises(spec.SpecError, match="names the test"):
            _spec_with([], [{"kind": "check", "name": "b", "what": "w", "test": bad}])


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
