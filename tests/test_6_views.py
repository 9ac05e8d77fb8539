"""Extraction, characterisation and views: Liberty of the kit's six corners read by OpenSTA with a path through
each logic cell, Verilog compiled by iverilog, extracted simulation equivalent to the Verilog (and a wrong model
caught), committed Liberty re-simulated at sampled table points, the production time step against a fine-step
run."""
import random
import re
import subprocess
from pathlib import Path

import pytest

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.sim.char import SLEWS, _arc_deck, cell_pex, loads
from adept_slice.sim.equiv import equiv, stimulus
from adept_slice.sim.spice import KIT_CORNERS, run
from adept_slice.views.liberty import condition, lib_path
from adept_slice.views.verilog import VERILOG

RESIM_TOL = spec.value("tolerance.liberty_resim")

LOGIC = [n for n in cells.all_cells() if cells.get(n).logic is not None]
ROOT = Path(__file__).resolve().parents[1]


def test_stimulus_covers_every_state_and_input_change():
    logic = cells.get("c2").logic
    seq = stimulus(logic)
    z, seen = logic.nxt(seq[0], 0), set()
    for a, b in zip(seq, seq[1:]):
        changed = [i for i in logic.inputs if a[i] != b[i]]
        assert len(changed) == 1
        seen.add((tuple(a.values()), z, changed[0]))
        z = logic.nxt(b, z)
    want = {(tuple(v.values()), zz, p) for v, zz in logic.stable_states() for p in logic.inputs}
    assert want <= seen


def test_verilog_compiles(tmp_path):
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "a"), str(VERILOG)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = VERILOG.read_text()
    for n in cells.all_cells():
        assert re.search(rf"^module {n} ", text, re.M)


def test_liberty_files_carry_the_kit_corner_names():
    """One Liberty file per kit corner, named as the kit's (sg13g2_stdcell_<corner>.lib -> adept_slice_<corner>.lib),
    with that corner's voltage and temperature."""
    from adept_slice.layout.rules import STDCELL, kit_path
    kit = sorted(p.name.removeprefix("sg13g2_stdcell_") for p in kit_path(*STDCELL, "lib").glob("sg13g2_stdcell_*.lib"))
    ours = sorted(lib_path(c).name.removeprefix("adept_slice_") for c in KIT_CORNERS)
    assert len(kit) == 6 and ours == kit
    for k, c in KIT_CORNERS.items():
        text = lib_path(k).read_text()
        assert f"nom_voltage : {c.vdd:g};" in text and f"nom_temperature : {c.temp:g};" in text


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_sta_reads_liberty_and_times_through_each_cell(corner, tmp_path):
    lib = lib_path(corner)
    lines = ["module top(" + ", ".join(f"i{k}" for k in range(3)) + ", z);",
             "  input " + ", ".join(f"i{k}" for k in range(3)) + ";", "  output z;"]
    prev = "i0"
    for k, n in enumerate(LOGIC):
        ins = cells.get(n).logic.inputs
        conn = [f".{p}({prev if j == 0 else f'i{j}'})" for j, p in enumerate(ins)]
        out = "z" if k == len(LOGIC) - 1 else f"n{k}"
        if out != "z":
            lines.append(f"  wire {out};")
        lg = cells.get(n).logic
        lines.append(f"  {n} u{k} ({', '.join(conn)}, .{lg.output}({out})"
                     + "".join(f", .{a.name}()" for a in lg.aux) + ");")
        prev = out
    lines.append("endmodule")
    (tmp_path / "top.v").write_text("\n".join(lines))
    (tmp_path / "s.tcl").write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                                    "create_clock -name v -period 10\nset_input_delay 0 -clock v [all_inputs]\n"
                                    "set_output_delay 0 -clock v [all_outputs]\nreport_checks -from i0 -to z\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "s.tcl")], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert "Error" not in out and "Warning" not in out, out
    for k, n in enumerate(LOGIC):
        assert re.search(rf"\s{'u' + str(k)}/{cells.get(n).logic.output} \({n}\)", out), out


# The extracted simulation against the Verilog model, every cell with logic at the typical and the slow corner:
# tests/test_6_equiv_corners.py::test_extracted_simulation_matches_verilog


def test_wrong_model_fails_equiv():
    bad = "// deliberate test bug: c2 modelled as an AND gate\n" + VERILOG.read_text().replace(
        "c2_udp u0 (Z, A, B);", "assign Z = A & B;")
    assert bad.count("assign Z = A & B;") == 1
    r = equiv("c2", bad)
    assert not r.ok and r.mismatches


def _lib_tables(text, cell, pin, kind, when="", out="Z"):
    """The table of a timing group of `cell`'s output `out` for `pin` (and its `when` condition, for
    state-dependent arcs)."""
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  }\n")]
    body = body[body.index(f"\n    pin ({out}) {{"):]      # the cell's own pin, not the test_cell's (deeper)
    nxt = body.find("\n    pin (", 1)
    body = body if nxt < 0 else body[:nxt]
    groups = body.split("timing () {")[1:]
    t = next(g for g in groups if f'related_pin : "{pin}"' in g and f"{kind} (TIMING_7x7)" in g
             and (f'when : "{when}"' in g if when else "when :" not in g))
    t = t[t.index(f"{kind} (TIMING_7x7)"):]
    v0 = t.index("values")
    vals = t[v0:t.index(");", v0)]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', vals)]


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
def test_committed_liberty_agrees_with_fresh_simulation(corner):
    """The characteriser's own deck against the committed Liberty, delay and transition, at one table point of
    one arc per cell and corner, within the specification's re-simulation tolerance: a fixed walk, the same
    every run, in which the cells and corners between them visit every point of the grid (the k-th pair takes
    point (k mod 7, k div 7 mod 7) and arc k mod its arc count). The gate for every table of every arc at every
    corner is tests/test_6_committed_views.py (a bench of its own at one point of each)."""
    from adept_slice.views.committed import within
    ci = list(KIT_CORNERS).index(corner)
    text = lib_path(corner).read_text()
    for ni, name in enumerate(LOGIC):
        k = ci * len(LOGIC) + ni
        logic = cells.get(name).logic
        arc = logic.arcs()[k % len(logic.arcs())]
        i, j = k % 7, (k // 7) % 7
        c = loads(name)[j]
        res = run(_arc_deck(name, cell_pex(name), logic, arc, KIT_CORNERS[corner], points=[(SLEWS[i], c)]))
        for q, kind in (("d", f"cell_{arc.out_edge}"), ("t", f"{arc.out_edge}_transition")):
            lib_val = _lib_tables(text, name, arc.pin, kind, condition(arc.when), arc.out)[i][j]
            sim = res[f"{q}_{SLEWS[i]}_{c}"] * 1e9
            # a light load and a slow input give a negative delay (the output crosses first): the tolerance is
            # on the magnitude
            assert within(lib_val, sim), (name, corner, arc, kind, i, j, sim, lib_val)


def _fine_step_sample():
    """(corner, arc index, slew index, load index) of c2: the fastest table point at the design corner and at the
    fastest corner, and a seeded sample of the light-load quarter of the table (where a coarse step shows) at
    every corner."""
    rnd = random.Random("fine-step")
    arcs = len(cells.get("c2").logic.arcs())
    pts = [("typ", 0, 0, 0), ("fast_1p65V", 1, 0, 0)]
    pts += [(c, rnd.randrange(arcs), rnd.randrange(4), rnd.randrange(3)) for c in KIT_CORNERS]
    return pts


@pytest.mark.parametrize("corner,a,i,j", _fine_step_sample())
def test_production_step_agrees_with_a_fine_step_run(corner, a, i, j):
    """The characterisation deck as it runs for the Liberty against one pass at a 0.25 ps global step bound
    (a 20 ps bound made the 1 fF column's transitions up to 19 % slow): delay and transition within the
    specification's re-simulation tolerance."""
    logic = cells.get("c2").logic
    arc, s, c = logic.arcs()[a], SLEWS[i], loads("c2")[j]
    pex, cn = cell_pex("c2"), KIT_CORNERS[corner]
    prod = run(_arc_deck("c2", pex, logic, arc, cn, points=[(s, c)]))
    ref = run(_arc_deck("c2", pex, logic, arc, cn, points=[(s, c)], fine=0.25e-12, window=s / 0.6 + 3.0))
    for q in ("d", "t"):
        p, r = prod[f"{q}_{s}_{c}"], ref[f"{q}_{s}_{c}"]
        assert abs(p - r) <= RESIM_TOL * abs(r), (corner, arc, s, c, q, p, r)


# (cell, pin, output, output edge, corner, slew index, load index): the arcs whose light-load internal energy the
# coarse pass alone put furthest off (ohc_f +17 %, dly_1 -13 %, acel_x2 -6 %, mutex2 -3 % at the least slew and
# load), a rising output whose edge outlasts the window at the greatest load (c2r_x2 at slow: with C·V² taken
# off, -0.042 pJ) and one at a middle point
ENERGY_POINTS = [("ohc_f", "A", "Z", "rise", "fast_1p65V", 0, 0), ("dly_1", "A", "Z", "rise", "fast", 0, 0),
                 ("acel_x2", "P", "Z", "rise", "fast_1p65V", 0, 0), ("mutex2", "R1", "G1", "fall", "fast_1p65V", 0, 0),
                 ("c2r_x2", "A", "Z", "rise", "slow", 0, 6), ("c2", "A", "Z", "fall", "typ", 3, 5)]


@pytest.mark.parametrize("name,pin,out,edge,corner,i,j", ENERGY_POINTS)
def test_production_energy_agrees_with_a_fine_step_run(name, pin, out, edge, corner, i, j):
    """The characterisation's internal energy (char.py: the second pass up to its end, the first after it; a
    rising output less C·V times its swing over the window) against one pass at a 1 ps global step bound over
    the whole window, the same definition: within the specification's re-simulation tolerance (or its floor of
    C·V² for a rising output). The coarse pass alone fails at the first four points; taking C·V² off a rising
    output that has not settled by the window's end puts the fifth below zero."""
    from adept_slice.views.committed import within_energy
    logic = cells.get(name).logic
    arc = next(a for a in logic.arcs() if a.pin == pin and a.out == out and a.out_edge == edge)
    s, c = SLEWS[i], loads(name)[j]
    cn = KIT_CORNERS[corner]
    got = {}
    for label, fine in (("prod", None), ("ref", 1e-12)):
        r = run(_arc_deck(name, cell_pex(name), logic, arc, cn, points=[(s, c)], fine=fine))
        e, sw = r[f"e_{s}_{c}"] * 1e12, r[f"s_{s}_{c}"]
        got[label] = e - (c * cn.vdd * sw if edge == "rise" else 0.0)
    cv2 = c * cn.vdd ** 2 if edge == "rise" else 0.0
    assert got["prod"] > 0 and got["ref"] > 0, got
    assert within_energy(got["prod"], got["ref"], cv2), (name, corner, got)


def test_characterisation_deck_carries_no_figure_from_one_point_to_the_next():
    """A shell variable of the characterisation deck (`set`) outlives its plot: one set at two points would hand a
    point whose measurement failed the last point's figure (c2r_x2's rising output swing at slow read at the very
    end of the run failed and took the point before's, putting its slew-0.174 ns energies up to 5x off). Every
    variable is set at one point only, every point's results are printed, and each pass runs past the window's
    end, where the output's value is read."""
    from adept_slice.sim.char import T_SETUP, TAIL
    logic = cells.get("c2r_x2").logic
    arc = logic.arcs()[0]
    pts = [(s, c) for s in SLEWS[:2] for c in loads("c2r_x2")[:3]]
    deck = _arc_deck("c2r_x2", cell_pex("c2r_x2"), logic, arc, KIT_CORNERS["slow"], points=pts)
    names = re.findall(r"^set (\w+) =", deck, re.M)
    assert names and len(names) == len(set(names)), sorted(n for n in names if names.count(n) > 1)[:4]
    for s, c in pts:
        for q in "dtes":
            assert len(re.findall(rf'^echo "RESULT {q}_{s}_{c} ', deck, re.M)) == 1, (q, s, c)
    stop = (logic.setup or T_SETUP) + logic.window
    assert TAIL > 0 and all(float(x) > stop for x in re.findall(r"^tran 5p ([\d.]+)n", deck, re.M))


def test_swapped_acel_inputs_fail_lvs_and_equiv(tmp_path):
    """acel drawn from a copy of the package with tests/fixtures/faults/acel_inputs_swapped.patch applied (its +
    and - input pins exchanged): LVS and equiv must both fail on it; the real cell passes both."""
    from adept_slice.verify import faults
    from adept_slice.layout.build import build, cell_dir
    from adept_slice.sim.pex import extract
    from adept_slice.verify.kit import run_lvs
    patch = Path(__file__).parent / "fixtures" / "faults" / "acel_inputs_swapped.patch"
    gds = faults.draw_patched(patch, "acel", faults.fault_dir("acel_swapped") / "acel.gds", work=tmp_path)
    _, real = build("acel")
    assert gds.read_bytes() != real.read_bytes()
    cdl = cells.get("acel").cdl
    lvs = faults.lvs_gds(gds, cdl, "acel", "acel_swapped")
    assert not lvs.ok
    assert run_lvs(real, cdl, "acel", cell_dir("acel") / "lvs").ok
    pex = extract(gds, "acel", faults.fault_dir("acel_swapped") / "pex", mode="rc")
    r = equiv("acel", pex=pex)
    assert not r.ok and r.mismatches
    good = equiv("acel")
    assert good.ok, good.detail


def test_release_is_refused_while_figures_are_unmet(tmp_path):
    """`make release` refuses (exit 1, the rows printed) while reports/unmet.md holds a row; with an empty
    table it writes the tarball of the views and the fresh GDS."""
    import subprocess
    import sys
    import tarfile
    from adept_slice.views.release import release, unmet_rows
    rows = unmet_rows()
    assert rows and all(r.startswith("|") for r in rows)
    p = subprocess.run([sys.executable, "-m", "adept_slice.cli", "release"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1 and "refused" in p.stderr and rows[0] in p.stderr
    empty = tmp_path / "unmet.md"
    empty.write_text("# none\n\n| figure | target |\n|---|---|\n")
    assert unmet_rows(empty) == []
    tgz = release(out=tmp_path / "r.tar.gz", unmet=empty)
    names = tarfile.open(tgz).getnames()
    assert any(n.endswith("lef/adept_slice.lef") for n in names)
    assert any(n.endswith("gds/adept_slice.gds") for n in names)
    assert sum(n.endswith(".lib") for n in names) == len(KIT_CORNERS)


def test_ngspice_slots_never_oversubscribe(tmp_path):
    """A run takes one slot; taken slots never exceed the limit, a taker waits while none is free; every run is
    one ngspice thread (its .spiceinit sets num_threads=1)."""
    import threading
    import time
    from adept_slice.sim.spice import Slots
    s = Slots(2)
    s.take()
    s.take()
    assert s.free == 0
    got = []
    t = threading.Thread(target=lambda: got.append(s.take()))
    t.start()
    time.sleep(0.2)
    assert not got                                  # waits: nothing free
    s.give()
    t.join(2)
    assert got == [None] and s.free == 0
    deck = ("* rc\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 5n\nmeas tran t when v(b)=0.5\n"
            "echo \"RESULT t $&t\"\n.endc\n.end\n")
    assert 0.5e-9 < run(deck, keep=tmp_path)["t"] < 1.5e-9
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


# -- outputs held or lost in a sleep: the datasheets' asleep column ---------------------------------------------
HOLD_SIMULATED = {"ohc", "ohc_iso", "c2ret", "c2rret", "rlat",   # tests/test_7_pgcells.py, a collapsed VDDV
                  "ohc_f"}                                      # tests/test_10_sequencer.py, a floating VSSV


def test_held_outputs_are_driven_from_the_always_on_supply_alone():
    """Every output the cell description calls held (Pin.held) is driven, in the cell's CDL, from true VDD and
    VSS alone, and its cell either holds it in a simulated sleep (HOLD_SIMULATED) or has no device on a virtual
    rail at all (always-on logic: seq); every other output belongs to a cell with devices on a virtual rail."""
    from adept_slice.verify.cdl import ALWAYS_ON, on_switched_rail, ours, output_supplies
    held = {}
    for n in cells.all_cells():
        for p in cells.get(n).pins:
            if p.direction != "OUTPUT":
                continue
            reach = output_supplies(n, p.name)
            if p.held:
                assert reach and reach <= set(ALWAYS_ON), (n, p.name, reach)
                assert n in HOLD_SIMULATED or not on_switched_rail(ours(n)), n
            else:
                assert on_switched_rail(ours(n)), (n, p.name)
            held[(n, p.name)] = p.held
    assert held[("c2rret", "Z")] and not held[("c2rret", "ZC")] and held[("rlat", "Q")]
    assert held[("seq", "ACK")] and not held[("c2", "Z")] and not held[("tielo", "LO")]


def test_an_output_stage_moved_to_vddv_is_not_held():
    """The trace is not a formality: c2rret with its output inverter's PMOS on VDDV reaches VDDV from Z."""
    import copy
    from adept_slice.verify.cdl import ALWAYS_ON, ours, output_supplies
    sc = copy.deepcopy(ours("c2rret"))
    dev = next(d for d in sc.devices if d[1] == "Z" and d[5].endswith("pmos"))
    dev[3] = "VDDV"
    assert "VDDV" in output_supplies("c2rret", "Z", sc) and not output_supplies("c2rret", "Z", sc) <= set(ALWAYS_ON)


@pytest.mark.parametrize("name", cells.all_cells())
def test_datasheet_pin_table_is_the_cell_description(name):
    """docs/cells/CELL.md (adept-slice views) lists every pin of the cell with its direction, use and asleep
    column (held or lost for outputs) as the cell description says, and states the rule for outputs."""
    from adept_slice.paths import DOCS
    from adept_slice.views.datasheet import ASLEEP_RULE, asleep
    text = (DOCS / f"{name}.md").read_text()
    lines = text.splitlines()
    head = lines.index("| pin | direction | use | layer | asleep |")
    end = next((i for i in range(head, len(lines)) if not lines[i].strip()), len(lines))
    table = lines[head + 2:end]                                        # the pin table, up to a blank line
    rows = {c[0]: c for c in ([x.strip() for x in l.strip().strip("|").split("|")] for l in table)}
    assert len(rows) == len(table) == len(cells.get(name).pins), table
    spec = cells.get(name)
    for p in spec.pins:
        assert rows[p.name][1:3] == [p.direction.lower(), p.use.lower()] and rows[p.name][4] == asleep(p), rows.get(p.name)
    if any(p.direction == "OUTPUT" for p in spec.pins):
        assert ASLEEP_RULE in text
    if spec.notes:
        assert spec.notes in text
