"""Liberty writer: one library per kit corner, from our own characterisation runs."""
from __future__ import annotations

import itertools
import math
import re
import time
from pathlib import Path

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.paths import LIB_DIR, ROOT
from adept_slice.sim.char import LOADS, SLEWS, CharResult, characterise, loads
from adept_slice.sim.spice import KIT_CORNERS

# limits (spec [liberty]): max_transition on the library and every input pin; max_capacitance on every output with
# timing tables: the load its cell drives within max_transition at every corner (see `output_limits`), at most the
# kit's _1 value times the drive the cell's name states (the last index of its load tables)
MAX_TRANSITION = spec.value("liberty.max_transition_ns")
MAX_CAP_X1 = spec.value("liberty.max_capacitance_x1_pf")
GUARD = spec.value("tolerance.liberty_resim")
LIMIT_DIGITS = spec.value("liberty.max_capacitance_digits")     # max_capacitance: significant digits, rounded down


def lib_path(corner_key: str) -> Path:
    return LIB_DIR / f"adept_slice_{KIT_CORNERS[corner_key].name}.lib"


def _row(vals, fmt="{:.5g}"):
    return '"' + ", ".join(fmt.format(v) for v in vals) + '"'


def _table(kind: str, tmpl: str, grid, indent: str, load_index=LOADS) -> list[str]:
    rows = ", \\\n".join(indent + "    " + _row(r) for r in grid)
    return [f"{indent}{kind} ({tmpl}) {{",
            f"{indent}  index_1 ({_row(SLEWS, '{:g}')});",
            f"{indent}  index_2 ({_row(load_index, '{:g}')});",
            f"{indent}  values ( \\\n{rows} );",
            f"{indent}}}"]


def header(corner_key: str) -> list[str]:
    c = KIT_CORNERS[corner_key]
    name = f"adept_slice_{c.name}"
    return [f"library ({name}) {{",
            '  comment : "adept-slice, characterised from Magic RC-extracted layouts with ngspice and the kit PSP models";',
            "  delay_model : table_lookup;",
            "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
            '  time_unit : "1ns";', '  voltage_unit : "1V";', '  pulling_resistance_unit : "1kohm";',
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            f"  default_max_transition : {MAX_TRANSITION:g};", f"  default_max_capacitance : {MAX_CAP_X1:g};",
            "  nom_process : 1;", f"  nom_temperature : {c.temp:g};", f"  nom_voltage : {c.vdd:g};",
            f"  operating_conditions ({name}) {{ process : 1; temperature : {c.temp:g}; voltage : {c.vdd:g}; }}",
            f"  default_operating_conditions : {name};",
            f"  voltage_map (VDD, {c.vdd:g});", f"  voltage_map (VDDV, {c.vdd:g});", "  voltage_map (VSS, 0);", "  voltage_map (VSSV, 0);",
            "  lu_table_template (TIMING_7x7) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_row(SLEWS, '{:g}')});", f"    index_2 ({_row(LOADS, '{:g}')});", "  }",
            "  power_lut_template (POWER_7x7) {", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_row(SLEWS, '{:g}')});", f"    index_2 ({_row(LOADS, '{:g}')});", "  }"]


def _area(name: str) -> float:
    d, _ = build(name)
    return d.width * d.height / 1e6


def _when(state: dict, z: int, out: str) -> str:
    terms = [(n if v else f"!{n}") for n, v in state.items()] + [out if z else f"!{out}"]
    return "&".join(terms)


def condition(when: dict | None, and_op: str = "&") -> str:
    """A side-input condition as a Boolean expression ('' when the arc holds in every state)."""
    return and_op.join(n if v else f"!{n}" for n, v in (when or {}).items())


def arc_groups(arcs: list[dict], pin: str, and_op: str = "&") -> list[tuple[str, list[dict]]]:
    """The arcs of one input, grouped by their side-input condition, in first-seen order."""
    groups: dict[str, list[dict]] = {}
    for a in arcs:
        if a["pin"] == pin:
            groups.setdefault(condition(a.get("when"), and_op), []).append(a)
    return list(groups.items())


def sop(names, ones, dont_care=()) -> str:
    """A sum of prime implicants (Liberty syntax) over `names` covering the minterms `ones` (tuples of 0/1),
    free to cover `dont_care`; "0"/"1" for the constants."""
    n = len(names)
    ones, dont_care = set(ones), set(dont_care)
    if not ones:
        return "0"
    terms, primes = ones | dont_care, set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                merged.add(a[:diff[0]] + ("-",) + a[diff[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = merged
    covers = lambda p, m: all(x == "-" or x == y for x, y in zip(p, m))
    left, chosen = set(ones), []
    while left:
        best = max(sorted(primes, key=str), key=lambda p: (sum(covers(p, m) for m in left), p.count("-")))
        chosen.append(best)
        left -= {m for m in left if covers(best, m)}
    if any(all(x == "-" for x in p) for p in chosen):
        return "1"
    prods = ["&".join(nm if x == 1 else f"!{nm}" for nm, x in zip(names, p) if x != "-") for p in chosen]
    return " | ".join(f"({p})" if "&" in p and len(prods) > 1 else p for p in prods)


def _vectors(logic):
    return [dict(zip(logic.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(logic.inputs))]


def state_model(logic) -> tuple[str, str] | None:
    """None for a cell whose output is a function of its inputs alone (dly_*); else the latch that holds the
    same state: (enable, data_in), enable true where the inputs force the state, data_in the forced value."""
    vec = lambda v: tuple(v[i] for i in logic.inputs)
    forced = [v for v in _vectors(logic) if logic.nxt(v, 0) == logic.nxt(v, 1)]
    held = [v for v in _vectors(logic) if logic.nxt(v, 0) != logic.nxt(v, 1)]
    if not held:
        return None
    if any(logic.nxt(v, 0) != 0 for v in held):
        raise ValueError("a state that inverts itself is not a latch")
    return (sop(logic.inputs, [vec(v) for v in forced]),
            sop(logic.inputs, [vec(v) for v in forced if logic.nxt(v, 0)], [vec(v) for v in held]))


def combinational_function(logic, out: str) -> str:
    """The Boolean function of an output of a cell that holds no state."""
    ones = [tuple(v[i] for i in logic.inputs) for v in _vectors(logic) if logic.value(out, v, logic.nxt(v, 0))]
    return sop(logic.inputs, ones)


def _state_fn(logic, out: str) -> str:
    return "IQ" if out == logic.output else next(a.liberty for a in logic.aux if a.name == out)


def logic_cell(name: str, r: CharResult) -> list[str]:
    spec = cells.get(name)
    logic = spec.logic
    # an always-on cell (it has a true-VDD pin) is powered from VDD; VDDV only passes through it
    pwr = "VDD" if any(p.name == "VDD" for p in spec.pins) else "VDDV"
    L = [f"  cell ({name}) {{", f"    area : {_area(name):.4f};"]
    if pwr == "VDD":
        L.append("    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }")
    has = {p.name for p in spec.pins}
    if "VDDV" in has:
        L.append("    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }")
    L.append("    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }")
    if "VSSV" in has:         # a footer-row cell (ohc_f): VSSV passes through on its rail
        L.append("    pg_pin (VSSV) { voltage_name : VSSV; pg_type : primary_ground; }")
    leaks = [l["watts"] * 1e12 for l in r.leakage]
    L.append(f"    cell_leakage_power : {sum(leaks) / len(leaks):.4g};")
    for l in r.leakage:
        L += ["    leakage_power () {", f"      value : {l['watts'] * 1e12:.4g};",
              f"      when : \"{_when(l['state'], l['z'], logic.output)}\";", f"      related_pg_pin : {pwr};", "    }"]
    if spec.isolated:
        L.append("    dont_use : true;")          # placed only inside a switch block, never by a placer
    model = state_model(logic)
    if model is not None:
        enable, data = model
        # the statetable is the function; the test_cell says the same as a latch (transparent while the
        # inputs force the state), which is what OpenSTA propagates switching activity through
        L += [f"    statetable (\"{' '.join(logic.inputs)}\", \"IQ\") {{", f"      table : \"{logic.liberty_states}\";",
              "    }", "    test_cell () {", "      latch (IQ, IQN) {", f'        enable : "{enable}";',
              f'        data_in : "{data}";', "      }"]
        L += [f"      pin ({p}) {{ direction : input; }}" for p in logic.inputs]
        L += [f'      pin ({o}) {{ direction : output; function : "{_state_fn(logic, o)}"; }}' for o in logic.outputs]
        L.append("    }")
    for p in logic.inputs:
        L += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {r.caps[p]:.5f};",
              f"      related_power_pin : {pwr};", "      related_ground_pin : VSS;", "    }"]
    for out in logic.outputs:
        if model is None:
            fn = [f'      function : "{combinational_function(logic, out)}";']
        else:
            fn = [f'      state_function : "{_state_fn(logic, out)}";']
            if out == logic.output:
                fn.append('      internal_node : "IQ";')
        L += [f"    pin ({out}) {{", "      direction : output;"] + fn + [
              f"      related_power_pin : {pwr};", "      related_ground_pin : VSS;"]
        mine = [a for a in r.arcs if a.get("out", logic.output) == out]
        for p in logic.inputs:
            for cond, arcs in arc_groups(mine, p):
                when = [f'        when : "{cond}";', f'        sdf_cond : "{cond}";'] if cond else []
                L += ["      timing () {", f"        related_pin : \"{p}\";",
                      f"        timing_sense : {arcs[0]['sense']};", "        timing_type : combinational;"] + when
                for a in arcs:
                    kind = "rise" if a["out_edge"] == "rise" else "fall"
                    L += _table(f"cell_{kind}", "TIMING_7x7", a["delay"], "        ", loads(name))
                    L += _table(f"{kind}_transition", "TIMING_7x7", a["trans"], "        ", loads(name))
                L.append("      }")
                L += ["      internal_power () {", f"        related_pin : \"{p}\";", f"        related_pg_pin : {pwr};"]
                L += when
                for a in arcs:
                    kind = "rise_power" if a["out_edge"] == "rise" else "fall_power"
                    L += _table(kind, "POWER_7x7", a["energy"], "        ", loads(name))
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return with_limits(name, L, r.corner)


def with_limits(name: str, group: list[str], corner_key: str | None = None) -> list[str]:
    """A cell group with the specification's limits: max_transition on each input pin, max_capacitance on each
    output pin that has timing (`output_limits`: `group` holds the cell's tables at `corner_key`, the other
    corners' files the rest; any earlier limit lines dropped, so a kept group gets the values of now)."""
    out, pin_dir = [], None
    timed = _timed_outputs(group)
    caps = output_limits(name, group, corner_key) if timed else {}
    missing = sorted(timed - set(caps))
    if missing:
        raise ValueError(f"{name}: no transition tables read for timed output(s) {', '.join(missing)}")
    for line in group:
        s = line.strip()
        if s.startswith(("max_transition :", "max_capacitance :")):
            continue
        out.append(line)
        m = re.fullmatch(r"pin \((\S+)\) \{", s)
        if m and line.startswith("    pin"):
            pin_dir = m.group(1)
        if line.startswith("      direction : ") and pin_dir is not None:
            if s == "direction : input;":
                out.append(f"      max_transition : {MAX_TRANSITION:g};")
            elif s == "direction : output;" and pin_dir in timed:
                out.append(f"      max_capacitance : {caps[pin_dir]:g};")
            pin_dir = None
    return out


def _timed_outputs(group: list[str]) -> set[str]:
    """The output pins of a cell group that hold a timing group."""
    timed, pin = set(), None
    for line in group:
        m = re.fullmatch(r"    pin \((\S+)\) \{", line)
        if m:
            pin = m.group(1)
        elif line.strip().startswith("timing ()") and pin:
            timed.add(pin)
    return timed


def _numbers(line: str) -> list[list[float]]:
    return [[float(x) for x in q.split(",")] for q in re.findall(r'"([^"]+)"', line)]


def transition_tables(group: list[str]) -> dict[str, list[tuple[str, list[float], list[float], list[list[float]]]]]:
    """Output pin -> the rise_transition and fall_transition tables of all its timing groups in a cell group:
    (edge, slew index, load index, rows) each. A table that does not read as a full grid is an error."""
    out: dict = {}
    pin, t = None, None
    for line in group:
        m = re.fullmatch(r"    pin \((\S+)\) \{", line)
        if m:
            pin = m.group(1)
            continue
        s = line.strip()
        m = re.fullmatch(r"(rise|fall)_transition \(\w+\) \{", s)
        if m and line.startswith("        "):
            t = {"edge": m.group(1), "i1": None, "i2": None, "rows": []}
        elif t is not None and s.startswith("index_1 ("):
            t["i1"] = _numbers(s)[0]
        elif t is not None and s.startswith("index_2 ("):
            t["i2"] = _numbers(s)[0]
        elif t is not None and s == "}":
            i1, i2, rows = t["i1"], t["i2"], t["rows"]
            if not i1 or not i2 or len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                raise ValueError(f"pin {pin}: a transition table that is not a {len(i1 or ())}x{len(i2 or ())} grid")
            out.setdefault(pin, []).append((t["edge"], i1, i2, rows))
            t = None
        elif t is not None:
            t["rows"] += _numbers(s)
    return out


def load_reaching(loads: list[float], row: list[float], level: float) -> float | None:
    """The least load at which one row of a transition table, linear between its index points as a timer reads
    it, reaches `level`; None when the row stays below it over its whole index. A row already at `level` at its
    first load is an error (the output drives no load of the table within it)."""
    if row[0] >= level:
        raise ValueError(f"the transition {row[0]:g} ns at the table's first load {loads[0]:g} pF already reaches "
                         f"{level:g} ns")
    for c0, c1, t0, t1 in zip(loads, loads[1:], row, row[1:]):
        if t1 >= level:
            return c0 + (level - t0) * (c1 - c0) / (t1 - t0)
    return None


def floor_digits(x: float, digits: int = LIMIT_DIGITS) -> float:
    """x rounded down to `digits` significant digits (a hair above a step counts as the step: two derivations of
    the same number may differ in the last bit)."""
    e = math.floor(math.log10(x)) - digits + 1
    return round(math.floor(x * (1 + 1e-9) / 10 ** e) * 10 ** e, max(0, -e))


def output_limit(name: str, tables) -> float:
    """The max_capacitance of one output from its transition tables (at every corner): the least load at which
    any row whose input slew is within max_transition reaches max_transition less the specification's
    re-simulation tolerance (so that a simulation within that tolerance of the tables stays within
    max_transition), rounded down; at most the kit's value times the drive."""
    cap = round(MAX_CAP_X1 * spec.drive(name), 6)
    level = MAX_TRANSITION * (1 - GUARD)
    found = [c for _, slews, loads_, rows in tables for s, row in zip(slews, rows) if s <= MAX_TRANSITION
             for c in [load_reaching(loads_, row, level)] if c is not None]
    return min(cap, floor_digits(min(found))) if found else cap


def drive_ratios(text: str) -> dict[str, float]:
    """Each named drive against its _1 cell in one Liberty text: for each _xN cell whose name without _xN is a
    cell of the text, each timed output and each edge, the slowest transition (any timing group, any input slew
    of the index up to max_transition) at N times the kit's max_capacitance of a _1 output, over the _1 cell's
    slowest at once that load. 1.0 or less: the _xN cell drives N times the load in the same transition.
    Keys '<cell>.<pin>.<edge>'."""
    groups = {}
    for m in re.finditer(r"^  cell \((\S+)\) \{\n.*?^  \}$", text, re.M | re.S):
        groups[m.group(1)] = m.group(0).splitlines()

    def slowest(tables, edge: str, load: float) -> float:
        vals = [_read_at(loads_, row, load) for e, slews, loads_, rows in tables if e == edge
                for s, row in zip(slews, rows) if s <= MAX_TRANSITION]
        if not vals:
            raise ValueError(f"no {edge}_transition table")
        return max(vals)
    out = {}
    for name, g in groups.items():
        n = spec.drive(name)
        base = name.rpartition("_x")[0]
        if n == 1 or base not in groups:
            continue
        mine, theirs = transition_tables(g), transition_tables(groups[base])
        for pin in sorted(mine):
            if pin not in theirs:
                raise ValueError(f"{name}/{pin}: no timed output {pin} on {base}")
            for edge in ("rise", "fall"):
                out[f"{name}.{pin}.{edge}"] = (slowest(mine[pin], edge, n * MAX_CAP_X1)
                                               / slowest(theirs[pin], edge, MAX_CAP_X1))
    return out


def _read_at(loads: list[float], row: list[float], c: float) -> float:
    """A row of a table at load c, linear between its index points (c within the index)."""
    if not loads[0] - 1e-12 <= c <= loads[-1] + 1e-12:
        raise ValueError(f"load {c:g} pF outside the table's index {loads[0]:g}..{loads[-1]:g} pF")
    for c0, c1, t0, t1 in zip(loads, loads[1:], row, row[1:]):
        if c <= c1 + 1e-12:
            return t0 + (t1 - t0) * (c - c0) / (c1 - c0)
    return row[-1]


_FILES: dict = {}


def _groups_in(path: Path) -> dict[str, list[str]]:
    """committed_groups of a file, read again only when the file changed."""
    st = path.stat() if path.is_file() else None
    key = (st.st_mtime_ns, st.st_size) if st else None
    if _FILES.get(path, (None,))[0] != key:
        _FILES[path] = (key, committed_groups(path))
    return _FILES[path][1]


def output_limits(name: str, group: list[str] | None = None, corner_key: str | None = None,
                  at: dict[str, list[str]] | None = None) -> dict[str, float]:
    """max_capacitance of each timed output of a cell (`output_limit`), one value for all six files: from the
    tables of `group` at `corner_key` (`at`: corner -> group, for several) and the cell's groups in the other
    corners' files as they stand (a group of no named corner is taken beside all six)."""
    at = dict(at or {})
    if group is not None and corner_key in KIT_CORNERS:
        at[corner_key] = group
    per: dict = {}
    sources = [transition_tables(group)] if group is not None and corner_key not in KIT_CORNERS else []
    for k in KIT_CORNERS:
        g = at[k] if k in at else _groups_in(lib_path(k)).get(name)
        if g is not None:
            sources.append(transition_tables(g))
    for tabs in sources:
        for pin, t in tabs.items():
            per.setdefault(pin, []).extend(t)
    return {pin: output_limit(name, t) for pin, t in per.items()}


def refresh_limits(corner_key: str) -> bool:
    """Rewrite the limit lines of one corner's file from the tables every corner's file holds now (no other line
    changes); True when a line changed. A library written at one corner changes the limits of all six."""
    path = lib_path(corner_key)
    text = path.read_text()
    lines, out, i = text.splitlines(), [], 0
    while i < len(lines):
        m = re.fullmatch(r"  cell \((\S+)\) \{", lines[i])
        if m:
            j = lines.index("  }", i)
            out += with_limits(m.group(1), lines[i:j + 1], corner_key)
            i = j + 1
        else:
            out.append(lines[i])
            i += 1
    new = "\n".join(out) + "\n"
    if new != text:
        path.write_text(new)
    return new != text


def header_cell(name: str, m: dict) -> list[str]:
    """A header slice: coarse-grain switch, VDDV switched from VDD by SLEEP (low = on)."""
    return with_limits(name, [f"  cell ({name}) {{", f"    area : {_area(name):.4f};",
            "    switch_cell_type : coarse_grain;", "    dont_touch : true;", "    dont_use : true;",
            "    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; direction : input; }",
            "    pg_pin (VDDV) { voltage_name : VDDV; pg_type : internal_power; direction : output;",
            '      switch_function : "SLEEP"; pg_function : "VDD"; }',
            "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }",
            f"    cell_leakage_power : {m['ioff_vddv0'] * m['vdd'] * 1e12:.4g};",
            "    leakage_power () {", f"      value : {m['ioff_vddv0'] * m['vdd'] * 1e12:.4g};",
            '      when : "SLEEP";', "      related_pg_pin : VDD;", "    }",
            "    pin (SLEEP) {", "      direction : input;", "      switch_pin : true;",
            f"      capacitance : {m['cg'] * 1e12:.5f};",
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }", "  }"])


def footer_cell(name: str, m: dict) -> list[str]:
    """A footer slice: coarse-grain switch, VSSV switched to VSS by SLEEP_B (high = on)."""
    return with_limits(name, [f"  cell ({name}) {{", f"    area : {_area(name):.4f};",
            "    switch_cell_type : coarse_grain;", "    dont_touch : true;", "    dont_use : true;",
            "    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }",
            "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; direction : input; }",
            "    pg_pin (VSSV) { voltage_name : VSSV; pg_type : internal_ground; direction : output;",
            '      switch_function : "!SLEEP_B"; pg_function : "VSS"; }',
            f"    cell_leakage_power : {m['ioff_vssv1'] * m['vdd'] * 1e12:.4g};",
            "    leakage_power () {", f"      value : {m['ioff_vssv1'] * m['vdd'] * 1e12:.4g};",
            '      when : "!SLEEP_B";', "      related_pg_pin : VSS;", "    }",
            "    pin (SLEEP_B) {", "      direction : input;", "      switch_pin : true;",
            f"      capacitance : {m['cg'] * 1e12:.5f};",
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }", "  }"])


def tie_leakage(name: str, corner_key: str) -> float:
    """Supply leakage (W) of a tie cell from its extracted netlist, output unloaded."""
    from adept_slice.sim.char import cell_pex
    from adept_slice.sim.pex import instance
    from adept_slice.sim.spice import header as model_header, run
    c = KIT_CORNERS[corner_key]
    pex = cell_pex(name)
    out = [p.name for p in cells.get(name).pins if p.use == "SIGNAL"][0]
    x = instance(pex, name, "DUT", {out: "o", "VDDV": "vddv", "VSS": "0"})
    deck = (f"* {name} leakage\n{model_header(c)}{pex.read_text()}\nVVDD vddv 0 {c.vdd}\n{x}\n"
            f".control\nop\nlet p = -i(vvdd)*{c.vdd}\necho \"RESULT leak $&p\"\n.endc\n.end\n")
    return run(deck)["leak"]


def physical_cell(name: str, corner_key: str) -> list[str]:
    spec = cells.get(name)
    L = [f"  cell ({name}) {{", f"    area : {_area(name):.4f};", "    dont_touch : true;"]
    if "SPACER" in spec.klass and name.startswith("fill"):
        L.append("    is_filler_cell : true;")
    elif "WELLTAP" in spec.klass:
        L.append("    is_tap_cell : true;")
    else:
        L.append("    dont_use : true;")
    L += ["    pg_pin (VDDV) { voltage_name : VDDV; pg_type : primary_power; }",
          "    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }"]
    sig = [p for p in spec.pins if p.use == "SIGNAL"]
    if sig:
        L.append(f"    cell_leakage_power : {tie_leakage(name, corner_key) * 1e12:.4g};")
    for p in sig:
        if p.use == "SIGNAL":
            val = {"HI": "1", "LO": "0"}[p.name]
            L += [f"    pin ({p.name}) {{", "      direction : output;", f"      function : \"{val}\";",
                  "      related_power_pin : VDDV;", "      related_ground_pin : VSS;", "    }"]
    L.append("  }")
    return L


def committed_groups(path: Path) -> dict[str, list[str]]:
    """Cell name -> the lines of its `cell (name) { ... }` group in a library file as it stands (none if the
    file is not there)."""
    if not path.is_file():
        return {}
    lines, groups = path.read_text().splitlines(), {}
    for i, line in enumerate(lines):
        m = re.fullmatch(r"  cell \((\S+)\) \{", line)
        if m:
            j = lines.index("  }", i)      # the cell group's closing brace: the only line with two spaces and '}'
            groups[m.group(1)] = lines[i:j + 1]
    return groups


def write(corner_key: str, jobs: int = 4, progress=print, out: Path | None = None, fresh: tuple = ()) -> Path:
    """The library at one corner. A logic cell's group comes from its characterisation: the run in build/ if
    one is there for the cell as it is now, a new run if the cell is named in `fresh` or has no group in the
    file yet; otherwise the group the file already holds (an earlier run's, of a cell that signoff did not
    name: signing off one cell does not re-characterise the library)."""
    from adept_slice.sim.char import cached
    from adept_slice.sim.switch import measure_corner, slice_pex
    t0 = time.time()
    L = header(corner_key)
    out = Path(out) if out else lib_path(corner_key)
    committed = committed_groups(out)
    kept = []
    for n in cells.all_cells():
        spec = cells.get(n)
        if spec.logic is not None:
            r = cached(n, corner_key)
            group = None if (r is not None or n in fresh) else committed.get(n)
            if group is not None:
                kept.append(n)
                L += with_limits(n, group, corner_key)
            else:
                L += logic_cell(n, r or characterise(n, corner_key, jobs=jobs, progress=progress))
        elif n.startswith("hdr_"):
            pex, top, _ = slice_pex(n)
            L += header_cell(n, measure_corner(pex, top, KIT_CORNERS[corner_key]))
        elif n.startswith("ftr_"):
            from adept_slice.sim.switch import measure_footer_corner
            pex, top, _ = slice_pex(n)
            L += footer_cell(n, measure_footer_corner(pex, top, KIT_CORNERS[corner_key]))
        else:
            L += physical_cell(n, corner_key)
    L.append("}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    progress(f"wrote {out} in {time.time() - t0:.0f} s" + (f" ({len(kept)} cells' groups kept as they were)" if kept else ""))
    if out.resolve() == lib_path(corner_key).resolve():
        # max_capacitance is one value across the six files: new tables here may move it in the others
        for k in KIT_CORNERS:
            if k != corner_key and lib_path(k).is_file() and refresh_limits(k):
                progress(f"limits of {lib_path(k)} rewritten from the tables of every corner")
    return out
