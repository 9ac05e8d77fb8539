"""Views a flow can trust: cells that need a switch block kept from the placer, switching activity
through the state cells in OpenSTA, a Verilog file Yosys reads, antenna areas in the LEF, the command line.
Every view here is written into a temporary directory from the current code."""
import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.views.lef import PLACEMENT_PROPERTY, write_lef

ROOT = Path(__file__).resolve().parents[1]
LOGIC = [n for n in cells.all_cells() if cells.get(n).logic is not None]
ISOLATED = [n for n in cells.all_cells() if cells.get(n).isolated]
IN_BLOCK = [n for n in cells.all_cells() if cells.get(n).in_block]       # ISOLATED and the isolators
KIT_LIB = kit_path(*STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_LEF = (kit_path(*STDCELL, "lef", "sg13g2_tech.lef"), kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef"))


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    names = cells.all_cells()
    return write_lef(names, {n: build(n)[1] for n in names}, tmp_path_factory.mktemp("lef") / "adept_slice.lef")


@pytest.fixture(scope="module")
def typ_lib():
    """The shipped typ Liberty, what a flow reads (test_committed_liberty_is_what_the_writer_writes keeps it
    equal to the writer's output; regenerating the whole file here would characterise every cell again)."""
    from adept_slice.views.liberty import lib_path
    return lib_path("typ")


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


@pytest.mark.parametrize("name", ["c2", "dly_1", "ohc", "hdr_lv_x1", "ftr_lv_x1", "tiehi", "fill1"])
def test_committed_liberty_is_what_the_writer_writes(name):
    """A cell of each kind written afresh by the Liberty writer (logic with state, stateless, switch-block cell,
    header, footer, tie, physical) equals its group in the committed typ file: the same lines, as many, every
    number within 0.5 % (or 1e-6 absolute). Every table of every arc at every corner is held to a bench of its
    own in tests/test_6_committed_views.py."""
    from adept_slice.sim.char import characterise
    from adept_slice.sim.spice import KIT_CORNERS
    from adept_slice.sim.switch import measure_corner, measure_footer_corner, slice_pex
    from adept_slice.views import liberty
    from adept_slice.views.liberty import lib_path
    if cells.get(name).logic is not None:
        fresh = liberty.logic_cell(name, characterise(name, "typ", jobs=2))
    elif name.startswith("hdr_"):
        pex, top, _ = slice_pex(name)
        fresh = liberty.header_cell(name, measure_corner(pex, top, KIT_CORNERS["typ"]))
    elif name.startswith("ftr_"):
        pex, top, _ = slice_pex(name)
        fresh = liberty.footer_cell(name, measure_footer_corner(pex, top, KIT_CORNERS["typ"]))
    else:
        fresh = liberty.physical_cell(name, "typ")
    committed = _lib_cell(lib_path("typ").read_text(), name).splitlines()
    fresh = "\n".join(fresh).rstrip().splitlines()
    assert fresh[-1] == "  }"               # the group's closing line, which _lib_cell leaves out
    fresh = fresh[:-1]                      # every other line compared: none left over on either side
    assert [_NUM.sub("#", l) for l in fresh] == [_NUM.sub("#", l) for l in committed]
    for a, b in zip(fresh, committed):
        for x, y in zip(map(float, _NUM.findall(a)), map(float, _NUM.findall(b))):
            assert abs(x - y) <= max(5e-3 * abs(y), 1e-6), (name, a, b)


def _macro(text, name):
    return text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n")]


def _lib_cell(text, name):
    i = text.index(f"  cell ({name}) {{")
    return text[i:text.index("\n  }\n", i)]


# ---------------------------------------------------------------- 1. switch-block cells and the placer

def test_switch_block_cells_are_marked_in_lef_and_liberty(lef, typ_lib):
    assert set(ISOLATED) >= {"ohc", "seq", "hdr_lv_x1", "hdr_hv_x4"} and set(IN_BLOCK) == set(ISOLATED) | {"iso_l", "iso_r"}
    text, lib = lef.read_text(), typ_lib.read_text()
    for n in cells.all_cells():
        m, c = _macro(text, n), _lib_cell(lib, n)
        if n in IN_BLOCK:
            assert ("CLASS CORE ;" in m or n not in ISOLATED) and \
                f'PROPERTY {PLACEMENT_PROPERTY} "switch_block_only" ;' in m, n
            assert "dont_use : true;" in c, n
        else:
            assert PLACEMENT_PROPERTY not in m, n
    for n in ("c2", "mutex2", "dly_1", "lctl"):
        assert "dont_use" not in _lib_cell(lib, n)


def _place(tmp_path, lef, ohc_at=None):
    """ohc between kit inverters, global and detailed placement by OpenROAD; ohc_at: (x, y) nm where the flow
    places it itself (FIRM) before the placers run."""
    (tmp_path / "top.v").write_text(
        "module top(a, s, z);\n  input a, s;\n  output z;\n  wire n1, n2, n3, n4;\n"
        "  sg13g2_inv_1 i1 (.A(a), .Y(n1));\n  sg13g2_inv_1 i2 (.A(n1), .Y(n2));\n"
        "  ohc h (.A(n2), .SLEEP_B(s), .Z(n3));\n  sg13g2_inv_1 i3 (.A(n3), .Y(n4));\n"
        "  sg13g2_inv_1 i4 (.A(n4), .Y(z));\nendmodule\n")
    pre = (f"set h [[ord::get_db_block] findInst h]\n$h setLocation {ohc_at[0]} {ohc_at[1]}\n"
           "$h setPlacementStatus FIRM\n") if ohc_at else ""
    (tmp_path / "p.tcl").write_text(
        f"read_lef {KIT_LEF[0]}\nread_lef {KIT_LEF[1]}\nread_lef {lef}\nread_liberty {KIT_LIB}\n"
        f"read_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "initialize_floorplan -die_area {0 0 30 30} -core_area {5.28 7.56 24.96 22.68} -site CoreSite\n"
        "make_tracks\nplace_pins -hor_layers Metal3 -ver_layers Metal2\n" + pre +
        "global_placement -skip_initial_place -density 0.9\n"
        "if {[catch {detailed_placement} err]} { puts \"DPL_FAILED $err\" }\n"
        "if {[catch {check_placement} err]} { puts \"CHECK_FAILED $err\" } else { puts CHECK_OK }\n"
        "set h [[ord::get_db_block] findInst h]\n"
        "puts \"OHC [$h getPlacementStatus] [$h getLocation]\"\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "p.tcl")],
                       capture_output=True, text=True, timeout=300)
    return p.stdout + p.stderr


def test_endcap_class_would_keep_the_placer_off_but_loses_the_pins(tmp_path, lef):
    """Why the switch-block cells stay CORE: as ENDCAP, OpenROAD's placers leave ohc unplaced (the check fails),
    which is what we would want, but the same class drops the master's pins from routing (see
    layout/cells/__init__.py); as CORE it is placed among the inverters, so a flow must place it itself (the
    FIFO block's column does: tests/test_9_block.py)."""
    endcap = tmp_path / "endcap.lef"
    endcap.write_text(lef.read_text().replace(_macro(lef.read_text(), "ohc"),
                                              _macro(lef.read_text(), "ohc").replace("CLASS CORE", "CLASS ENDCAP PRE")))
    out = _place(tmp_path, endcap)
    assert "CHECK_OK" not in out and ("CHECK_FAILED" in out or "DPL_FAILED" in out), out
    assert re.search(r"OHC (NONE|UNPLACED) 0 0", out), out
    out = _place(tmp_path, lef)
    assert "CHECK_OK" in out and "OHC PLACED" in out, out


# ---------------------------------------------------------------- 2. switching activity through the state cells

def _expr(e, v):
    py = e.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {}, dict(v))))


@pytest.mark.parametrize("name", LOGIC)
def test_latch_model_is_the_cell_function(name):
    """The test_cell latch (enable, data_in) holds exactly where the cell holds, and loads what it is forced to."""
    from adept_slice.views.liberty import combinational_function, state_model
    logic = cells.get(name).logic
    model = state_model(logic)
    for bits in itertools.product((0, 1), repeat=len(logic.inputs)):
        v = dict(zip(logic.inputs, bits))
        for z in (0, 1):
            if model is None:
                assert _expr(combinational_function(logic, logic.output), v) == logic.nxt(v, z)
            else:
                en, d = model
                assert (_expr(d, v) if _expr(en, v) else z) == logic.nxt(v, z), (name, v, z)
    # no latch model exactly where the function keeps no state (dly_*, seq): the next output never depends on it
    stateless = all(logic.nxt(dict(zip(logic.inputs, bits)), 0) == logic.nxt(dict(zip(logic.inputs, bits)), 1)
                    for bits in itertools.product((0, 1), repeat=len(logic.inputs)))
    assert (model is None) == stateless
    assert stateless == (name.startswith("dly_") or name == "seq")


def test_report_power_is_nonzero_for_every_cell(tmp_path, typ_lib):
    """A pipeline of every logic cell, each followed by a kit inverter, then a kit latch; activity on the inputs
    only. Every instance reports internal and switching power, and a path still times through every cell."""
    lines = ["module top(i0, i1, i2, z, q);", "  input i0, i1, i2;", "  output z, q;"]
    prev = "i0"
    for k, n in enumerate(LOGIC):
        lg = cells.get(n).logic
        conn = [f".{p}({prev if j == 0 else f'i{j}'})" for j, p in enumerate(lg.inputs)]
        lines += [f"  wire n{k}, k{k};",
                  f"  {n} u{k} ({', '.join(conn)}, .{lg.output}(n{k})" + "".join(f", .{a.name}()" for a in lg.aux) + ");",
                  f"  sg13g2_inv_1 v{k} (.A(n{k}), .Y(k{k}));"]
        prev = f"k{k}"
    lines += [f"  sg13g2_buf_1 vz (.A({prev}), .X(z));", f"  sg13g2_dlhq_1 vq (.D({prev}), .GATE(i1), .Q(q));",
              "endmodule"]
    (tmp_path / "top.v").write_text("\n".join(lines))
    (tmp_path / "s.tcl").write_text(
        f"read_liberty {KIT_LIB}\nread_liberty {typ_lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name v -period 10\nset_input_delay 0 -clock v [all_inputs]\n"
        "set_output_delay 0 -clock v [all_outputs]\nset_power_activity -input -activity 0.2 -duty 0.5\n"
        "report_checks -from i0 -to z -format full\nreport_power -instances [get_cells *] -digits 4\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "s.tcl")], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert "Error" not in out and "Warning" not in out, out
    for k, n in enumerate(LOGIC):
        assert re.search(rf"\su{k}/{cells.get(n).logic.output} \({n}\)", out), out
    power = {m.group(5): (float(m.group(1)), float(m.group(2)))
             for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(u\d+|v\d+|vz|vq)\s*$", out, re.M)}
    assert len(power) == 2 * len(LOGIC) + 2, out
    for inst, (internal, switching) in power.items():
        assert internal > 0, (inst, out)
        if not inst.startswith("vq") and inst != "vz":
            assert switching > 0, (inst, out)


# ---------------------------------------------------------------- 3. Yosys

def test_yosys_reads_blackbox_and_checks_a_netlist(tmp_path):
    from adept_slice.views.verilog import write_blackbox
    bb = write_blackbox(tmp_path / "adept_slice_blackbox.v")
    lines, ports = ["module top(x);", "  input x;"], 0
    for k, n in enumerate(cells.all_cells()):
        sig = [p for p in cells.get(n).pins if p.use == "SIGNAL"]
        conn = ", ".join(f".{p.name}({'x' if p.direction == 'INPUT' else f'w{k}_{p.name}'})" for p in sig)
        lines += [f"  wire w{k}_{p.name};" for p in sig if p.direction != "INPUT"]
        lines.append(f"  {n} u{k} ({conn});")
        ports += len(sig)
    lines += ["  sg13g2_inv_1 kit (.A(x), .Y());", "endmodule"]
    net = tmp_path / "net.v"
    net.write_text("\n".join(lines) + "\n")
    cmd = lambda extra: subprocess.run(
        ["yosys", "-q", "-p", f"read_liberty -lib {KIT_LIB}; {extra} read_verilog {net}; hierarchy -check -top top"],
        capture_output=True, text=True)
    r = cmd(f"read_verilog {bb};")
    assert r.returncode == 0, r.stdout + r.stderr
    r = cmd("")
    assert r.returncode != 0 and "is not part of the design" in r.stdout + r.stderr


# ---------------------------------------------------------------- 4. antenna areas

def _cdl_gate_area(name):
    """pin -> sum of W·L (µm²) of the CDL devices whose gate is that pin."""
    area = {}
    for line in cells.get(name).cdl.read_text().splitlines():
        if line.startswith("M"):
            f = line.split()
            w = float(re.search(r"w=([\d.]+)u", line).group(1))
            l = float(re.search(r"l=([\d.]+)u", line).group(1))
            area[f[2]] = area.get(f[2], 0.0) + w * l
    return area


def _lef_antenna(text, name):
    out = {}
    m = _macro(text, name)
    for pin, body in re.findall(r"  PIN (\S+)\n(.*?)  END \1", m, re.S):
        g = re.search(r"ANTENNAGATEAREA ([\d.]+)", body)
        d = re.search(r"ANTENNADIFFAREA ([\d.]+)", body)
        out[pin] = (float(g.group(1)) if g else 0.0, float(d.group(1)) if d else 0.0)
    return out


def test_antenna_gate_area_matches_the_devices(lef):
    """ANTENNAGATEAREA of every signal pin = W·L of the transistors the pin gates (the LVS-matched CDL), with the
    kit's OXIDE1 model; supply pins carry none."""
    text = lef.read_text()
    checked = 0
    for n in cells.all_cells():
        spec = cells.get(n)
        if not spec.cdl.is_file():
            continue
        want, got = _cdl_gate_area(n), _lef_antenna(text, n)
        for p in spec.pins:
            if p.use != "SIGNAL":
                assert got[p.name] == (0.0, 0.0), (n, p.name)
                continue
            assert got[p.name][0] == pytest.approx(want.get(p.name, 0.0), abs=1e-4), (n, p.name, got, want)
            checked += got[p.name][0] > 0
        if any(g > 0 for g, _ in got.values()):
            assert "ANTENNAMODEL OXIDE1 ;" in _macro(text, n)
    assert checked > 30


@pytest.mark.parametrize("name", ["c2", "mutex2", "ohc", "lctl", "dly_3"])
def test_antenna_diff_area_matches_magic_extraction(lef, name):
    """ANTENNADIFFAREA = the source/drain area Magic's extraction puts on the pin's net (ad/as of the devices)."""
    from adept_slice.sim.char import cell_pex
    diff = {}
    for line in cell_pex(name).read_text().splitlines():
        if re.match(r"X\d+ ", line) and "sg13_" in line:
            f = line.split()
            ad = re.search(r" ad=([\d.]+)([pf]?)", line)
            as_ = re.search(r" as=([\d.]+)([pf]?)", line)
            for term, m in ((f[1], ad), (f[3], as_)):
                val = float(m.group(1)) * {"p": 1.0, "f": 1e-3, "": 1e12}[m.group(2)]
                net = term.split(".")[0]
                diff[net] = diff.get(net, 0.0) + val
    got = _lef_antenna(lef.read_text(), name)
    for p in cells.get(name).pins:
        if p.use == "SIGNAL":
            assert got[p.name][1] == pytest.approx(diff.get(p.name, 0.0), abs=2e-3), (name, p.name, got, diff)
    assert any(d > 0 for _, d in got.values())


def test_openroad_reads_the_antenna_areas(tmp_path, lef):
    (tmp_path / "a.py").write_text(
        "from openroad import Tech\nimport sys\nt = Tech()\n"
        f"t.readLef('{KIT_LEF[0]}'); t.readLef('{KIT_LEF[1]}'); t.readLef('{lef}')\n"
        "for lib in t.getDB().getLibs():\n"
        "    for m in lib.getMasters():\n"
        "        for mt in m.getMTerms():\n"
        "            mod = mt.getDefaultAntennaModel()\n"
        "            g = sum(a for a, _ in mod.getGateArea()) if mod else 0.0\n"
        "            d = sum(a for a, _ in mt.getDiffArea())\n"
        "            print('ANT', m.getName(), mt.getName(), g, d)\n")
    p = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(tmp_path / "a.py")],
                       capture_output=True, text=True, timeout=120)
    seen = {(a, b): (float(g), float(d)) for a, b, g, d in re.findall(r"^ANT (\S+) (\S+) (\S+) (\S+)$", p.stdout, re.M)}
    text = lef.read_text()
    for n in cells.all_cells():
        for pin, (g, d) in _lef_antenna(text, n).items():
            assert seen[(n, pin)] == pytest.approx((g, d), abs=1e-6), (n, pin)
    assert seen[("c2", "A")][0] > 0 and seen[("c2", "Z")][1] > 0


# ---------------------------------------------------------------- 6. command line, datasheets, reports

def _cli(*args, **env):
    import os
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", "adept_slice.cli", *args], capture_output=True, text=True,
                          cwd=ROOT, env=e, timeout=300)


@pytest.mark.parametrize("env", [{"PDK_ROOT": "/nonexistent/pdk"}, {"FLOW_HOME": "/nonexistent/flow"}])
def test_missing_kit_is_one_line_and_nonzero(env):
    p = _cli("list", **env)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in p.stderr and "/nonexistent" in lines[0], p.stderr


def test_unknown_cell_writes_nothing():
    from adept_slice.paths import LEF, VERILOG
    before = {f: f.stat().st_mtime_ns for f in (LEF, VERILOG) if f.exists()}
    p = _cli("views", "nosuch")
    assert p.returncode == 2 and "unknown cell 'nosuch'" in p.stderr
    assert {f: f.stat().st_mtime_ns for f in before} == before


@pytest.mark.parametrize("verb", ["build", "drc", "lvs", "abut", "signoff", "pex", "char", "views", "equiv"])
def test_verbs_want_cells_named(verb):
    p = _cli(verb)
    assert p.returncode == 2 and "CELL" in p.stderr
    h = _cli(verb, "--help")
    assert h.returncode == 0 and "'all'" in h.stdout and len(h.stdout.split()) > 30


def test_top_level_and_every_verb_help_print():
    from adept_slice.cli import VERBS
    h = _cli("--help")
    assert h.returncode == 0 and "Traceback" not in h.stderr, h.stderr
    for verb in VERBS:
        assert verb in h.stdout
        v = _cli(verb, "--help")
        assert v.returncode == 0 and "Traceback" not in v.stderr, (verb, v.stderr)


def test_list_gives_widths_in_um():
    p = _cli("list")
    assert p.returncode == 0
    c2 = next(l for l in p.stdout.splitlines() if l.startswith("c2 "))
    assert re.search(r"\b4\.32 µm\b", c2), c2


def test_datasheet_pictures_resolve_and_leakage_uses_the_output(tmp_path):
    from adept_slice.views.datasheet import write_datasheet
    for n in ("mutex2", "tiehi"):
        page = write_datasheet(n, 2, out_dir=tmp_path)
        text = page.read_text()
        links = re.findall(r"!\[[^]]*\]\(([^)]+)\)", text)
        assert links
        for l in links:
            assert "build/" not in l and (page.parent / l).is_file(), l
    text = (tmp_path / "mutex2.md").read_text()
    assert "G1=1 |" in text and " Z=" not in text


def test_partial_runs_keep_the_library_rows(tmp_path):
    from adept_slice.reports.signoff import merged_rows, write_char_time
    ct = tmp_path / "char_time.md"
    from types import SimpleNamespace as R
    write_char_time({(n, c): R(sim_s=10.0, wall_s=12.0) for n in LOGIC for c in ("typ", "slow", "fast")}, 3, 40.0,
                    ct)
    write_char_time({("lctl", "typ"): R(sim_s=52.0, wall_s=60.0)}, 3, 61.0, ct)
    text = ct.read_text()
    assert "| lctl | typ | 52 | 60 |" in text and "| c2 | slow | 10 | 12 |" in text
    assert len(re.findall(r"^\| \w+ \| (typ|slow|fast) \|", text, re.M)) == 3 * len(LOGIC)
    # the per-corner sums count the kept rows and the fresh one
    assert f"typ {10 * (len(LOGIC) - 1) + 52:.0f}" in text and "1 cell-corner pairs in 61 s" in text
    so = tmp_path / "signoff.md"
    so.write_text("# Signoff\n\n| cell | x |\n|---|---|\n" + "".join(f"| {n} | old |\n" for n in cells.all_cells()))
    rows = merged_rows(so, {("c2",): "| c2 | new |"})
    assert len(rows) == len(cells.all_cells()) and "| c2 | new |" in rows and "| mutex2 | old |" in rows
