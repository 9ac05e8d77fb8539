"""Liberty writer: one library per kit corner, from our own characterisation runs."""
from __future__ import annotations

import itertools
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
# timing tables, the _1 value times the drive the cell's name states (the last index of its load tables)
MAX_TRANSITION = spec.value("liberty.max_transition_ns")
MAX_CAP_X1 = spec.value("liberty.max_capacitance_x1_pf")


def max_capacitance(name: str) -> float:
    return round(MAX_CAP_X1 * spec.drive(name), 6)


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
    return with_limits(name, L)


def with_limits(name: str, group: list[str]) -> list[str]:
    """A cell group with the specification's limits: max_transition on each input pin, max_capacitance on each
    output pin that has timing (any earlier limit lines dropped, so a kept group gets the values of now)."""
    out, pin_dir = [], None
    timed = _timed_outputs(group)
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
                out.append(f"      max_capacitance : {max_capacitance(name):g};")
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
                L += with_limits(n, group)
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
    return out
