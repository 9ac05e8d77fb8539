"""The committed views held to the cells: the library LEF (lef/adept_slice.lef) and the six Liberty files
(lib/*.lib) are what a flow reads, so they are checked as they stand in the files, not as a writer would write
them now.

LEF (all of it regenerates in about a second from the drawn cells, so nothing is left out):
- `lef_pin_findings`: every RECT of every PIN PORT of every MACRO lies on drawn metal of its LAYER in the
  freshly drawn GDS of the cell, on a shape that carries the pin's label (the layer's text purpose);
- `lef_writer_findings`: the file is, line for line, what the LEF writer writes from the cells now.

Liberty, per corner file:
- `liberty_structure_findings`: every timing arc the cell's logic gives has its group (related pin, `when`,
  timing sense) and its four tables where the arc's output edge asks for them (cell_rise / rise_transition or
  cell_fall / fall_transition), nothing else; each table is 7 x 7 on the specification's slew and load
  indices, finite, and grows with the load along every row (a table whose least and greatest values changed
  places does not); the file's voltage and temperature are its corner's; every arc's internal_power group holds
  the power table of its output edge on the grid, every input pin a positive capacitance, every logic cell a
  cell_leakage_power and one leakage_power per stable state of its logic (`entry_structure_findings`);
- `shape_findings`: every value of every delay, transition and power table held to its neighbours (spec
  [liberty_check]): against the line through the two nearest values of its row (in load) and of its column (in
  slew), in each direction that predicts the entries beside it well; every row and column through no anchor
  point against every pair of other rows (columns) around it. A value doubled or halved is named with its point;
  a row or a column scaled is named;
- `liberty_resim_findings`: every delay, transition and power table of every arc at three anchor points
  (`ANCHORS`: the middle slew and the heaviest load, the greatest slew and the least load, the least slew and
  the least load) against an ngspice run of the extracted cell on a bench of its own (sim/arcbench.py, not the
  characteriser's deck) within the specification's tolerance.liberty_resim (`within`; a rising output's energy:
  or the energy floor of the load's C·V², `within_energy`). A halved or doubled table is 50 % or 100 % off there;
  every row and column through an anchor is held there. tests/test_6_committed_views.py also shows, for every
  arc at every corner, that its rise and fall tables exchanged, or the table of another corner of its supply
  family put in its place, would be off by more than the tolerance at `POINT`;
- `liberty_entry_findings`: every input pin's capacitance against a charge bench of its own (sim/capbench.py)
  within tolerance.liberty_capacitance, every leakage_power against a DC bench of its own (sim/leakbench.py) in
  its state, and cell_leakage_power against that bench's mean over the states, within tolerance.liberty_leakage.
What these do not see: a value no direction holds and no anchor covers (tests/test_6_liberty_entries.py counts
them), a row or column neither the line rule nor an anchor holds, a table put in the place of one whose values
at the anchors are within the tolerance of it and whose shape is alike.
Each finding is one line naming the cell, the pin (for the Liberty: related pin → pin, table and corner)."""
from __future__ import annotations

import difflib
import hashlib
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from adept_slice import spec
from adept_slice.layout import cells
from adept_slice.layout.build import build, cell_dir
from adept_slice.layout.rules import layer
from adept_slice.paths import LEF
from adept_slice.sim import arcbench, capbench, leakbench
from adept_slice.sim.char import LOADS, SLEWS, loads
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.verify.kit import RunLock
from adept_slice.views.lef import write_lef
from adept_slice.views.liberty import condition, lib_path

TOL = spec.value("tolerance.liberty_resim")
CAP_TOL = spec.value("tolerance.liberty_capacitance")
LEAK_TOL = spec.value("tolerance.liberty_leakage")
SHAPE = spec.value("liberty_check.shape_limit")
HOLD = spec.value("liberty_check.shape_hold")
LINE = spec.value("liberty_check.line_limit")
ZERO = spec.value("liberty_check.near_zero")
FLOOR = spec.value("liberty_check.energy_floor_cv2")
TIME_FLOOR = spec.value("liberty_check.time_floor_ns")
POINT = (3, 6)            # (slew index, load index) of the table point every table is re-simulated at: the
                          # middle input slew and the heaviest load (the cell's max_capacitance)
FAR = (6, 0)              # the greatest input slew and the least load, where the table's other physics rules
                          # (the input ramp and the cell's own delay, not the load's charge)
NEAR = (0, 0)             # the least slew and the least load: the cell's own delay. Both light-load points run
                          # with the arc bench's fine options (a light load's output edge) and its short setup
ANCHORS = (POINT, FAR, NEAR)
DELAY = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
POWER = {"rise": "rise_power", "fall": "fall_power"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
UNIT = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
        "rise_power": "pJ", "fall_power": "pJ"}


# ---------------------------------------------------------------------------------------------------- LEF

@dataclass(frozen=True)
class PinRect:
    layer: str
    rect: tuple[int, int, int, int]       # nm: left, bottom, right, top

    def text(self) -> str:
        return "RECT " + " ".join(f"{v / 1000:g}" for v in self.rect) + f" on {self.layer}"


_MACRO_KEYS = ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PROPERTY")
_PIN_KEYS = ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA")


def parse_lef(text: str) -> dict[str, dict[str, list[PinRect]]]:
    """MACRO -> PIN -> its PORT rectangles, in file order. Every line inside a MACRO is read: a statement this
    reader does not know (a POLYGON or VIA in a port, a pin property) raises ValueError, never passes."""
    macros: dict[str, dict[str, list[PinRect]]] = {}
    macro = pin = lay = None
    where = "top"                                        # top / macro / pin / port / obs
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s:
            continue
        w = s.split()
        bad = ValueError(f"LEF line {n}: cannot read {s!r} in {where} {macro or ''} {pin or ''}".rstrip())
        if where == "top":
            if w[0] == "MACRO" and len(w) == 2:
                macro, where = w[1], "macro"
                if macro in macros:
                    raise ValueError(f"LEF line {n}: MACRO {macro} twice")
                macros[macro] = {}
            continue                                         # library header, property definitions
        if where == "macro":
            if w[0] == "PIN" and len(w) == 2:
                pin, where = w[1], "pin"
                if pin in macros[macro]:
                    raise ValueError(f"LEF line {n}: {macro} PIN {pin} twice")
                macros[macro][pin] = []
            elif s == "OBS":
                where = "obs"
            elif w == ["END", macro]:
                macro, where = None, "top"
            elif w[0] not in _MACRO_KEYS or not s.endswith(";"):
                raise bad
        elif where == "pin":
            if s == "PORT":
                where, lay = "port", None
            elif w == ["END", pin]:
                if not macros[macro][pin]:
                    raise ValueError(f"LEF line {n}: {macro} PIN {pin} has no RECT")
                pin, where = None, "macro"
            elif w[0] not in _PIN_KEYS or not s.endswith(";"):
                raise bad
        elif where == "port":
            if len(w) == 3 and w[0] == "LAYER" and w[2] == ";":
                lay = w[1]
            elif len(w) == 6 and w[0] == "RECT" and w[5] == ";" and lay:
                try:
                    x0, y0, x1, y1 = (round(float(v) * 1000) for v in w[1:5])
                except ValueError:
                    raise bad from None
                macros[macro][pin].append(PinRect(lay, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            elif s == "END":
                where = "pin"
            else:
                raise bad
        elif where == "obs":
            if s == "END":
                where = "macro"
            elif not ((len(w) == 3 and w[0] == "LAYER") or (len(w) == 6 and w[0] == "RECT")):
                raise bad
    if where != "top":
        raise ValueError(f"LEF ends inside {where} {macro or ''}")
    return macros


def _labelled_metal(ly: db.Layout, c: db.Cell, metal: str, pin: str) -> tuple[db.Region, db.Region]:
    """(the drawn shapes of `metal`, those of them that carry a `pin` label of the layer's text purpose)."""
    li = ly.find_layer(*layer(metal))
    drawn = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    lt = ly.find_layer(*layer(f"{metal}.text"))
    marks = db.Region()
    if lt is not None:
        for it in c.begin_shapes_rec(lt):
            if it.shape().is_text() and it.shape().text.string == pin:
                t = it.shape().text.transformed(it.trans())
                marks.insert(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
    return drawn, drawn.interacting(marks)


def lef_pin_findings(text: str, gds_of: dict[str, Path] | None = None, names: list[str] | None = None) -> list[str]:
    """Every PIN rectangle of every MACRO against the cell drawn now: on drawn metal of the rectangle's layer,
    on a shape carrying the pin's label. Also: a MACRO for each cell and none else, each with the cell's pins."""
    names = names or cells.all_cells()
    macros = parse_lef(text)
    out = [f"{m}: a MACRO of no cell of the library" for m in macros if m not in names]
    out += [f"{n}: no MACRO" for n in names if n not in macros]
    for n in names:
        if n not in macros:
            continue
        declared = [p.name for p in cells.get(n).pins]
        out += [f"{n} {p}: a PIN the cell does not have" for p in macros[n] if p not in declared]
        out += [f"{n} {p}: no PIN" for p in declared if p not in macros[n]]
        gds = (gds_of or {}).get(n) or build(n)[1]
        ly = db.Layout()
        ly.read(str(gds))
        c = ly.cell(n)
        if c is None:
            out.append(f"{n}: {gds} has no cell {n}")
            continue
        for p, rects in macros[n].items():
            for r in rects:
                drawn, labelled = _labelled_metal(ly, c, r.layer, p)
                box = db.Region(db.Box(*r.rect))
                if (box - drawn).is_empty() and (box - labelled).is_empty():
                    continue
                if (box & drawn).is_empty():
                    why = f"covers no drawn {r.layer} of the cell"
                elif not (box - drawn).is_empty():
                    why = f"is partly off the drawn {r.layer}"
                elif labelled.is_empty():
                    why = f"the drawn cell has no {r.layer} shape with a {p} label"
                else:
                    why = f"lies on {r.layer} that carries no {p} label"
                out.append(f"{n} {p}: {r.text()} {why}")
    return out


def lef_writer_findings(path: Path = LEF, names: list[str] | None = None) -> list[str]:
    """The LEF file against the one the writer writes from the cells drawn now; each differing MACRO named with
    the pin (or OBS) its first difference is in, and the two lines."""
    names = names or cells.all_cells()
    with tempfile.TemporaryDirectory(prefix="adept_lef_") as tmp:
        fresh = write_lef(names, {n: build(n)[1] for n in names}, Path(tmp) / "adept_slice.lef").read_text()
    committed = Path(path).read_text()
    if committed == fresh:
        return []
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes():
        if tag == "equal":
            continue
        macro, part = _lef_context(a, i1) if i1 < len(a) else _lef_context(b, j1)
        was = a[i1].strip() if i1 < i2 else "(nothing)"
        now = b[j1].strip() if j1 < j2 else "(nothing)"
        out.append(f"{macro or 'header'} {part}: line {i1 + 1} is {was!r}, the writer writes {now!r}".replace("  ", " "))
    return out or ["the file differs from the writer's output only in line ends"]


def _lef_context(lines: list[str], i: int) -> tuple[str | None, str]:
    macro, part = None, ""
    for s in lines[:i + 1]:
        w = s.split()
        if w[:1] == ["MACRO"]:
            macro, part = w[1], ""
        elif w[:1] == ["PIN"]:
            part = w[1]
        elif s.strip() == "OBS":
            part = "OBS"
        elif w[:1] == ["END"] and len(w) == 2 and w[1] == part:
            part = ""
    return macro, part


# ------------------------------------------------------------------------------------------------ Liberty

_TOK = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


@dataclass
class Group:
    """A Liberty group: `kind (args) { ... }` with its simple attributes, complex attributes and subgroups."""
    kind: str
    args: list[str]
    line: int
    attrs: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def parse_liberty(text: str) -> Group:
    """The library group of a Liberty file. Anything it cannot read raises ValueError with the line."""
    toks, pos, line = [], 0, 1
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ValueError(f"Liberty line {line}: cannot read {text[pos:pos + 30]!r}")
        t = m.group(0)
        if not (t.isspace() or t == "\\\n" or t.startswith("/*")):
            toks.append((t, line))
        line += t.count("\n")
        pos = m.end()
    i = 0

    def tok() -> tuple[str, int]:
        if i >= len(toks):
            raise ValueError("Liberty file ends inside a group")
        return toks[i]

    def expect(t: str) -> None:
        nonlocal i
        got, ln = tok()
        if got != t:
            raise ValueError(f"Liberty line {ln}: expected {t!r}, found {got!r}")
        i += 1

    def args() -> list[str]:
        nonlocal i
        expect("(")
        out = []
        while tok()[0] != ")":
            t, ln = tok()
            if t in "{}:;":
                raise ValueError(f"Liberty line {ln}: {t!r} inside ( )")
            if t != ",":
                out.append(t[1:-1] if t.startswith('"') else t)
            i += 1
        i += 1
        return out

    def group(kind: str, a: list[str], ln: int) -> Group:
        nonlocal i
        g = Group(kind, a, ln)
        expect("{")
        while tok()[0] != "}":
            name, ln2 = tok()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise ValueError(f"Liberty line {ln2}: cannot read {name!r}")
            i += 1
            if tok()[0] == ":":
                i += 1
                val = tok()[0]
                i += 1
                g.attrs[name] = val[1:-1] if val.startswith('"') else val
                expect(";")
            elif tok()[0] == "(":
                a2 = args()
                if tok()[0] == "{":
                    g.groups.append(group(name, a2, ln2))
                else:
                    g.complex.setdefault(name, []).append(a2)
                    if tok()[0] == ";":
                        i += 1
            else:
                raise ValueError(f"Liberty line {ln2}: cannot read {name!r} {tok()[0]!r}")
        i += 1
        return g

    if not toks:
        raise ValueError("empty Liberty file")
    name, ln = toks[0]
    i = 1
    lib = group(name, args(), ln)
    if i != len(toks):
        raise ValueError(f"Liberty line {toks[i][1]}: text after the library group")
    if lib.kind != "library":
        raise ValueError(f"Liberty line {ln}: {lib.kind} is not a library group")
    return lib


@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    line: int


def _numbers(args: list[str], what: str, ln: int) -> tuple[float, ...]:
    try:
        return tuple(float(x) for a in args for x in a.split(","))
    except ValueError:
        raise ValueError(f"Liberty line {ln}: {what} is not a list of numbers") from None


def _table(g: Group) -> Table:
    for k in ("index_1", "index_2", "values"):
        if len(g.complex.get(k, [])) != 1:
            raise ValueError(f"Liberty line {g.line}: {g.kind} without one {k}")
    s = _numbers(g.complex["index_1"][0], "index_1", g.line)
    c = _numbers(g.complex["index_2"][0], "index_2", g.line)
    rows = tuple(_numbers([r], "a values row", g.line) for r in g.complex["values"][0])
    return Table(s, c, rows, g.line)


@dataclass(frozen=True)
class ArcKey:
    cell: str
    out: str
    pin: str          # the related pin
    when: str         # '' where the arc holds in every state

    def text(self) -> str:
        return f"{self.cell} {self.pin}→{self.out}" + (f" when {self.when}" if self.when else "")


@dataclass
class Timing:
    sense: str
    line: int
    tables: dict = field(default_factory=dict)     # table kind -> Table


def _arc_groups(lib: Group, kind: str, tables: frozenset | set | tuple):
    """(key, group, its tables by kind) of every `kind` group (timing, internal_power) of every cell's pins, by
    (cell, pin, related pin, when); a second group of a key, or a second table of a kind among `tables` in one
    group, is an error naming its Liberty line."""
    seen = set()
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub(kind):
                k = ArcKey(c.args[0], p.args[0], t.attrs.get("related_pin", ""), t.attrs.get("when", ""))
                if k in seen:
                    raise ValueError(f"Liberty line {t.line}: a second {kind} group {k.text()}")
                seen.add(k)
                tabs = {}
                for g in t.groups:
                    if g.kind in tables:
                        if g.kind in tabs:
                            raise ValueError(f"Liberty line {g.line}: a second {g.kind} in {k.text()}")
                        tabs[g.kind] = _table(g)
                yield k, t, tabs


def timing_groups(lib: Group) -> dict[ArcKey, Timing]:
    """Every timing group of every cell's output pins, by (cell, pin, related pin, when)."""
    return {k: Timing(t.attrs.get("timing_sense", ""), t.line, tabs)
            for k, t, tabs in _arc_groups(lib, "timing", TABLES)}


def power_groups(lib: Group) -> dict[ArcKey, dict[str, Table]]:
    """Every internal_power group of every cell's output pins, by (cell, pin, related pin, when): its power
    tables by kind."""
    return {k: tabs for k, _, tabs in _arc_groups(lib, "internal_power", POWER_TABLES)}


def _number(g: Group, attr: str, what: str) -> float:
    try:
        return float(g.attrs[attr])
    except (KeyError, ValueError):
        raise ValueError(f"Liberty line {g.line}: {what} without a number {attr}") from None


def pin_capacitances(lib: Group) -> dict[tuple[str, str], float]:
    """(cell, pin) -> the `capacitance` of every input pin of every cell (a pin without one is an error)."""
    out = {}
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            if p.attrs.get("direction") == "input":
                out[(c.args[0], p.args[0])] = _number(p, "capacitance", f"{c.args[0]} input pin {p.args[0]}")
    return out


def leakages(lib: Group) -> dict[str, tuple[float | None, dict[str, float]]]:
    """cell -> (cell_leakage_power or None, {when: value} of its leakage_power groups), pW."""
    out = {}
    for c in lib.sub("cell"):
        total = _number(c, "cell_leakage_power", f"cell {c.args[0]}") if "cell_leakage_power" in c.attrs else None
        per = {}
        for g in c.sub("leakage_power"):
            w = g.attrs.get("when", "")
            if w in per:
                raise ValueError(f"Liberty line {g.line}: a second leakage_power of {c.args[0]} when {w!r}")
            per[w] = _number(g, "value", f"{c.args[0]} leakage_power")
        out[c.args[0]] = (total, per)
    return out


def thresholds(lib: Group) -> arcbench.Thresholds:
    names = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
    missing = [n for n in names if n not in lib.attrs]
    if missing:
        raise ValueError(f"the library states no {', '.join(missing)}")
    return arcbench.Thresholds(*(float(lib.attrs[n]) for n in names))


def expected_arcs(name: str):
    """(ArcKey, timing sense, output edge, Arc) of every arc the cell's logic gives, in its order."""
    logic = cells.get(name).logic
    return [(ArcKey(name, a.out, a.pin, condition(a.when)), a.sense, a.out_edge, a) for a in logic.arcs()]


LOGIC = [n for n in cells.all_cells() if cells.get(n).logic is not None]


def liberty_structure_findings(text: str, corner_key: str) -> list[str]:
    """The timing groups and tables of one corner's file against the cells' logic and the specification's
    grid, without simulation (see the module's docstring)."""
    c = KIT_CORNERS[corner_key]
    lib = parse_liberty(text)
    out = []
    if lib.args != [f"adept_slice_{c.name}"]:
        out.append(f"library {lib.args} at {corner_key}: not adept_slice_{c.name}")
    for k, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temp)):
        if k not in lib.attrs or abs(float(lib.attrs[k]) - want) > 1e-9:
            out.append(f"library at {corner_key}: {k} {lib.attrs.get(k)} is not the corner's {want:g}")
    groups = timing_groups(lib)
    seen = set()
    for name in LOGIC:
        want = {}
        for key, sense, edge, _ in expected_arcs(name):
            want.setdefault(key, [sense, set()])[1].update(DELAY[edge])
        for key, (sense, kinds) in want.items():
            seen.add(key)
            g = groups.get(key)
            if g is None:
                out.append(f"{key.text()} at {corner_key}: no timing group")
                continue
            if g.sense != sense:
                out.append(f"{key.text()} at {corner_key}: timing_sense {g.sense or '(none)'}, the logic's is {sense}")
            for kind in sorted(set(TABLES) - kinds):
                if kind in g.tables:
                    out.append(f"{key.text()} {kind} at {corner_key}: a table of no arc of the cell")
            for kind in sorted(kinds):
                t = g.tables.get(kind)
                where = f"{key.text()} {kind} at {corner_key}"
                if t is None:
                    out.append(f"{where}: no table")
                    continue
                out += [f"{where} (line {t.line}): {w}" for w in table_faults(t, name)]
    out += [f"{k.text()} at {corner_key}: a timing group of no arc of the cell's logic"
            for k in groups if k not in seen]
    return out + entry_structure_findings(lib, corner_key)


def entry_structure_findings(lib: Group, corner_key: str) -> list[str]:
    """The internal_power groups, input pin capacitances and leakage groups of one corner's file against the
    cells' logic and the specification's grid, without simulation: every arc's group with the power table of its
    output edge, nothing else; every input pin's capacitance a positive number; every logic cell's
    cell_leakage_power, and one leakage_power per stable state of its logic, named by the state, nothing else."""
    power, caps, leaks = power_groups(lib), pin_capacitances(lib), leakages(lib)
    out, seen = [], set()
    for name in LOGIC:
        logic = cells.get(name).logic
        want = {}
        for key, _, edge, _ in expected_arcs(name):
            want.setdefault(key, set()).add(POWER[edge])
        for key, kinds in want.items():
            seen.add(key)
            g = power.get(key)
            if g is None:
                out.append(f"{key.text()} at {corner_key}: no internal_power group")
                continue
            out += [f"{key.text()} {kind} at {corner_key}: a power table of no arc of the cell"
                    for kind in sorted(set(g) - kinds)]
            for kind in sorted(kinds):
                t = g.get(kind)
                where = f"{key.text()} {kind} at {corner_key}"
                if t is None:
                    out.append(f"{where}: no table")
                    continue
                out += [f"{where} (line {t.line}): {w}" for w in table_faults(t, name, monotone=False)]
        for pin in logic.inputs:
            c = caps.get((name, pin))
            if c is None:
                out.append(f"{name} {pin} capacitance at {corner_key}: no input pin {pin} with a capacitance")
            elif not (math.isfinite(c) and c > 0):
                out.append(f"{name} {pin} capacitance at {corner_key}: {c:g} pF is not a positive number")
        total, per = leaks.get(name, (None, {}))
        if total is None:
            out.append(f"{name} cell_leakage_power at {corner_key}: none")
        elif not math.isfinite(total):
            out.append(f"{name} cell_leakage_power at {corner_key}: {total:g} is not a finite number")
        states = [leakbench.when(logic, vec, z) for vec, z in logic.stable_states()]
        out += [f"{name} leakage_power when {w} at {corner_key}: none" for w in states if w not in per]
        out += [f"{name} leakage_power when {w} at {corner_key}: not a stable state of the cell's logic"
                for w in per if w not in states]
        out += [f"{name} leakage_power when {w} at {corner_key}: {x:g} is not a finite number"
                for w, x in per.items() if not math.isfinite(x)]
    out += [f"{k.text()} at {corner_key}: an internal_power group of no arc of the cell's logic"
            for k in power if k not in seen and k.cell in LOGIC]
    return out


def table_faults(t: Table, name: str, monotone: bool = True) -> list[str]:
    """What is wrong with one delay or transition table (`monotone`: it must not fall as the load grows) or power
    table by itself (no simulation)."""
    out = []
    if list(t.slews) != [float(x) for x in SLEWS]:
        out.append(f"index_1 {list(t.slews)} is not the specification's slews {list(SLEWS)}")
    if list(t.loads) != [float(x) for x in loads(name)]:
        out.append(f"index_2 {list(t.loads)} is not {name}'s loads {list(loads(name))}")
    if len(t.values) != len(SLEWS) or any(len(r) != len(LOADS) for r in t.values):
        out.append(f"values are {len(t.values)} rows of {sorted({len(r) for r in t.values})}, not {len(SLEWS)} x {len(LOADS)}")
        return out
    if not all(math.isfinite(v) for r in t.values for v in r):
        out.append("a value that is not a finite number")
        return out
    if not monotone:
        return out
    for i, r in enumerate(t.values):
        for j in range(1, len(r)):
            if r[j] < r[j - 1]:
                out.append(f"falls with the load at slew {t.slews[i]:g} ns: {r[j - 1]:g} at {t.loads[j - 1]:g} pF, "
                           f"{r[j]:g} at {t.loads[j]:g} pF")
                break
    return out


def within(lib_value: float, sim_value: float, tol: float = TOL) -> bool:
    """The tolerance gate: a table value agrees with its re-simulation when it is within `tol` of it (a
    fraction of the simulated value's magnitude). Anything that is not a finite number fails."""
    if not (math.isfinite(lib_value) and math.isfinite(sim_value)) or sim_value == 0:
        return False
    return abs(lib_value - sim_value) <= tol * abs(sim_value)


def within_energy(lib_value: float, sim_value: float, cv2: float, tol: float = TOL, floor: float = FLOOR) -> bool:
    """The gate of a rising output's internal energy (pJ): within `tol` of the bench's value or within `floor`
    times the load's C·V² (`cv2`, pJ), whichever is larger. Anything that is not a finite number fails."""
    if not all(math.isfinite(x) for x in (lib_value, sim_value, cv2)) or cv2 < 0:
        return False
    return abs(lib_value - sim_value) <= max(tol * abs(sim_value), floor * cv2)


def within_time(lib_value: float, sim_value: float, tol: float = TOL, floor: float = TIME_FLOOR) -> bool:
    """The gate of a delay or transition (ns): within `tol` of the bench's value or within `floor` ns, whichever
    is larger (a delay near zero: a slow input edge into a light load). Anything not finite fails."""
    if not (math.isfinite(lib_value) and math.isfinite(sim_value)):
        return False
    return abs(lib_value - sim_value) <= max(tol * abs(sim_value), floor)


def _cached(name: str, sub: str, file: str, key_text: str, compute):
    """A bench result kept in build/CELL/<sub>/<file>.json under the hash of its deck text (netlist included),
    so the committed file and a damaged copy are judged against the same runs; parallel tests wait for one run."""
    key = hashlib.sha256(key_text.encode()).hexdigest()
    cache = cell_dir(name) / sub / f"{file}.json"
    cache.parent.mkdir(parents=True, exist_ok=True)
    with RunLock(cache.with_suffix("")):
        if cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("key") == key:
                return data["values"]
        got = compute()
        tmp = cache.with_name(f".{cache.name}.{os.getpid()}")
        tmp.write_text(json.dumps({"key": key, "values": got}))
        tmp.replace(cache)
        return got


def bench(name: str, corner_key: str, th: arcbench.Thresholds,
          point: tuple[int, int] = POINT) -> dict[tuple[ArcKey, str], float]:
    """(arc, table kind) -> the bench's value at `point` of the specification's grid, every arc of the cell at
    the corner, delay, transition and internal energy: one ngspice run per output, with the arc bench's fine
    options and short setup at the least load (sim/arcbench.py). Cached (`_cached`)."""
    logic = cells.get(name).logic
    s, c = SLEWS[point[0]], loads(name)[point[1]]
    fine = point[1] == 0
    arcs = expected_arcs(name)
    out = {}
    for o in logic.outputs:
        mine = [x for x in arcs if x[0].out == o]
        decks = arcbench.deck(name, arcbench.cell_netlist(name), logic, o, [x[3] for x in mine], corner_key, s, c,
                              th, arcbench.STEP, arcbench.FINE_OPTIONS if fine else "",
                              arcbench.SHORT_SETUP if fine else arcbench.SETUP)[0]
        got = _cached(name, "arcbench", f"{corner_key}_{o}_{point[0]}_{point[1]}", "arcbench2" + decks,
                      lambda: [[m.delay, m.transition, m.energy] for m in
                               arcbench.measure(name, corner_key, o, [x[3] for x in mine], s, c, th, fine=fine)])
        for (k, _, edge, _), (d, tr, e) in zip(mine, got):
            out[(k, DELAY[edge][0])] = d
            out[(k, DELAY[edge][1])] = tr
            out[(k, POWER[edge])] = e
    return out


def cap_bench(name: str, corner_key: str) -> dict[str, float]:
    """Input pin -> its capacitance (pF) on the charge bench (sim/capbench.py) at the corner. Cached."""
    text = capbench.deck(name, arcbench.cell_netlist(name), cells.get(name).logic, corner_key)[0]
    return _cached(name, "capbench", corner_key, "capbench1" + text, lambda: capbench.measure(name, corner_key))


def leak_bench(name: str, corner_key: str) -> dict[str, float]:
    """`when` of each stable state -> its leakage (pW) on the DC bench (sim/leakbench.py) at the corner. Cached."""
    logic = cells.get(name).logic
    pex = arcbench.cell_netlist(name)
    text = "".join(leakbench.deck(name, pex, logic, corner_key, path)[0] for path in leakbench.PATHS)
    return _cached(name, "leakbench", corner_key, "leakbench1" + text,
                   lambda: {leakbench.when(logic, vec, z): w * 1e12 for vec, z, w in leakbench.measure(name, corner_key)})


def _where(k: ArcKey, kind: str, corner_key: str) -> str:
    return f"{k.text()} {kind} at {corner_key} ({KIT_CORNERS[corner_key].name})"


def compare(groups: dict[ArcKey, Timing], sim: dict[tuple[ArcKey, str], float], corner_key: str,
            point: tuple[int, int] = POINT, tol: float = TOL,
            power: dict[ArcKey, dict[str, Table]] | None = None) -> list[str]:
    """Each (arc, table) the bench measured against the table's value at `point` (a delay or transition table
    from `groups`, a power table from `power`): one line per table off by more than `tol`, naming cell, related
    pin → pin, table, corner and point."""
    out = []
    i, j = point
    for (k, kind), v in sim.items():
        if kind in POWER_TABLES:
            t = (power or {}).get(k, {}).get(kind)
        else:
            g = groups.get(k)
            t = g.tables.get(kind) if g else None
        where = _where(k, kind, corner_key)
        if t is None:
            out.append(f"{where}: no table")
            continue
        try:
            lv = t.values[i][j]
        except IndexError:
            out.append(f"{where}: no value at index ({i}, {j})")
            continue
        cv2 = (t.loads[j] if j < len(t.loads) else math.nan) * KIT_CORNERS[corner_key].vdd ** 2
        ok = (within_energy(lv, v, cv2, tol) if kind == "rise_power" else within(lv, v, tol)
              if kind in POWER_TABLES else within_time(lv, v, tol))
        if not ok:
            u = UNIT[kind]
            off = f" ({lv / v - 1:+.1%})" if v and math.isfinite(lv / v) else ""
            out.append(f"{where} point ({i}, {j}) (slew {t.slews[i] if i < len(t.slews) else '?'} ns, load "
                       f"{t.loads[j] if j < len(t.loads) else '?'} pF): Liberty {lv:g} {u}, bench {v:.5g} {u}{off}")
    return out


def liberty_resim_findings(text: str, corner_key: str, names: list[str] | None = None,
                           anchors: tuple = ANCHORS) -> list[str]:
    """Every delay, transition and power table of every arc of the named logic cells (all by default) at each
    anchor point against the arc bench (see `bench`)."""
    lib = parse_liberty(text)
    th, groups, power = thresholds(lib), timing_groups(lib), power_groups(lib)
    out = []
    for n in names or LOGIC:
        for pt in anchors:
            out += compare(groups, bench(n, corner_key, th, pt), corner_key, pt, power=power)
    return out


def compare_caps(caps: dict[tuple[str, str], float], sim: dict[str, float], name: str, corner_key: str,
                 tol: float = CAP_TOL) -> list[str]:
    """Each input pin's capacitance against the charge bench: one line per pin off by more than `tol`."""
    out = []
    for pin, v in sim.items():
        where = f"{name} {pin} capacitance at {corner_key} ({KIT_CORNERS[corner_key].name})"
        lv = caps.get((name, pin))
        if lv is None:
            out.append(f"{where}: none")
        elif not within(lv, v, tol):
            off = f" ({lv / v - 1:+.1%})" if math.isfinite(lv / v) else ""
            out.append(f"{where}: Liberty {lv:g} pF, bench {v:.5g} pF{off}")
    return out


def compare_leakage(leaks: dict[str, tuple[float | None, dict[str, float]]], sim: dict[str, float], name: str,
                    corner_key: str, tol: float = LEAK_TOL) -> list[str]:
    """Each leakage_power of the cell against the DC bench in its state, and cell_leakage_power against the
    bench's mean over the states (the writer's definition): one line per value off by more than `tol`."""
    c = KIT_CORNERS[corner_key].name
    total, per = leaks.get(name, (None, {}))

    def finding(where: str, lv: float | None, v: float, what: str) -> list[str]:
        if lv is None:
            return [f"{where}: none"]
        if within(lv, v, tol):
            return []
        off = f" ({lv / v - 1:+.1%})" if v and math.isfinite(lv / v) else ""
        return [f"{where}: Liberty {lv:g} pW, {what} {v:.5g} pW{off}"]
    out = []
    for w, v in sim.items():
        out += finding(f"{name} leakage_power when {w} at {corner_key} ({c})", per.get(w), v, "bench")
    mean = sum(sim.values()) / len(sim) if sim else math.nan
    out += finding(f"{name} cell_leakage_power at {corner_key} ({c})", total, mean,
                   f"the bench's mean over {len(sim)} states")
    return out


def liberty_entry_findings(text: str, corner_key: str, names: list[str] | None = None) -> list[str]:
    """Every input pin capacitance and every leakage value of the named logic cells (all by default) against
    the charge and DC benches."""
    lib = parse_liberty(text)
    caps, leaks = pin_capacitances(lib), leakages(lib)
    out = []
    for n in names or LOGIC:
        out += compare_caps(caps, cap_bench(n, corner_key), n, corner_key)
        out += compare_leakage(leaks, leak_bench(n, corner_key), n, corner_key)
    return out


def liberty_findings(path: Path | None = None, corner_key: str = "typ", names: list[str] | None = None) -> list[str]:
    """Every Liberty check of one corner's file (the committed one by default): structure, every entry held to
    its neighbours, the tables at the anchor points, pin capacitances and leakage against their benches."""
    text = Path(path or lib_path(corner_key)).read_text()
    return (liberty_structure_findings(text, corner_key) + shape_findings(text, corner_key, names)
            + liberty_resim_findings(text, corner_key, names) + liberty_entry_findings(text, corner_key, names))


# ------------------------------------------------------------------------------------------ every entry's shape

def _near(k: int, n: int) -> tuple[int, int]:
    """The two indices nearest to k of 0..n-1 but k: its neighbours inside, the next two at an end."""
    return (k - 1, k + 1) if 0 < k < n - 1 else ((1, 2) if k == 0 else (n - 2, n - 3))


def _predict(x: tuple[float, ...], y: list[float], k: int) -> float:
    """y at x[k] on the line through the two nearest other points (between them, or beyond them at an end)."""
    i, j = _near(k, len(y))
    return y[i] + (y[j] - y[i]) * (x[k] - x[i]) / (x[j] - x[i])


def residual(v: float, p: float) -> float:
    """How far a value is from its prediction: (v - p) over the larger of the two magnitudes (0 when both are
    0): within ±2, ±1 where they have one sign; doubling or halving a value that was within r of its prediction
    moves it to at least (1 - 2r) / (2 - 2r) away."""
    m = max(abs(v), abs(p))
    return 0.0 if m == 0 else (v - p) / m


def residuals(values, slews, loads_) -> tuple[list[list[float]], list[list[float]]]:
    """(row, column): each entry against its row's prediction (in load) and its column's (in slew)."""
    r = _analysis(values, slews, loads_)
    return r[0], r[1]


def _analysis(values, slews, loads_, mute=frozenset()):
    """(row residuals, column residuals, row predictions, column predictions, row usable, column usable): a
    direction is usable at an entry where neither the entry nor the two values its prediction is made from are
    in `mute` (points whose value holds no shape), and where the prediction is not within ZERO
    times the larger of those two values of zero (the line through them crosses zero near the entry: a delay
    that turns negative at a light load and a slow input edge; a value's factor there is not what its neighbours
    say)."""
    n, m = len(values), len(values[0])
    nr, nc = [_near(i, n) for i in range(n)], [_near(j, m) for j in range(m)]
    a, b, pa, pb, ua, ub = ([[0.0] * m for _ in range(n)] for _ in range(6))
    for i in range(n):
        row = values[i]
        for j in range(m):
            v = row[j]
            p, q = nc[j]
            pr = row[p] + (row[q] - row[p]) * (loads_[j] - loads_[p]) / (loads_[q] - loads_[p])
            p2, q2 = nr[i]
            pc = values[p2][j] + (values[q2][j] - values[p2][j]) * (slews[i] - slews[p2]) / (slews[q2] - slews[p2])
            pa[i][j], pb[i][j] = pr, pc
            a[i][j], b[i][j] = residual(v, pr), residual(v, pc)
            ua[i][j] = (abs(pr) >= ZERO * max(abs(row[p]), abs(row[q]))
                        and not (mute and ((i, j) in mute or (i, p) in mute or (i, q) in mute)))
            ub[i][j] = (abs(pc) >= ZERO * max(abs(values[p2][j]), abs(values[q2][j]))
                        and not (mute and ((i, j) in mute or (p2, j) in mute or (q2, j) in mute)))
    return a, b, pa, pb, ua, ub


def _median(xs: list[float]) -> float:
    s = sorted(xs)
    h = len(s) // 2
    return s[h] if len(s) % 2 else (s[h - 1] + s[h]) / 2


def _holding(an, i: int, j: int, n: int, m: int, hold: float) -> tuple[bool, bool]:
    """(row holds, column holds) at (i, j): usable there, and the same prediction within `hold` at the two
    nearest entries across (the same column for the row, the same row for the column)."""
    a, b, _, _, ua, ub = an
    p, q = _near(i, n)
    hr = ua[i][j] and abs(a[p][j]) <= hold and abs(a[q][j]) <= hold
    p, q = _near(j, m)
    hc = ub[i][j] and abs(b[i][p]) <= hold and abs(b[i][q]) <= hold
    return hr, hc


def _entry_flags(values, slews, loads_, anchors, limit, hold,
                 mute=frozenset()) -> dict[tuple[int, int], tuple]:
    """(i, j) -> (row residual or None, column residual or None) of every entry off a holding direction by more
    than `limit` (the residuals of the holding directions); anchor points are the bench's."""
    an = _analysis(values, slews, loads_, mute)
    a, b = an[0], an[1]
    n, m = len(values), len(values[0])
    out = {}
    for i in range(n):
        for j in range(m):
            if (abs(a[i][j]) <= limit and abs(b[i][j]) <= limit) or (i, j) in anchors:
                continue                                  # nothing past the limit (the cheap test first)
            hr, hc = _holding(an, i, j, n, m, hold)
            ra = a[i][j] if hr else None
            rb = b[i][j] if hc else None
            if (ra is not None and abs(ra) > limit) or (rb is not None and abs(rb) > limit):
                out[(i, j)] = (ra, rb)
    return out


def held(values, slews, loads_, anchors=ANCHORS, hold: float = HOLD,
         mute=frozenset()) -> set[tuple[int, int]]:
    """The entries some direction holds (see spec [liberty_check]) or an anchor point covers: the ones the
    shape check or the bench sees doubled or halved. Whether a direction holds at an entry does not depend on
    the entry's own value."""
    an = _analysis(values, slews, loads_, mute)
    n, m = len(values), len(values[0])
    return {(i, j) for i in range(n) for j in range(m) if (i, j) in anchors or any(_holding(an, i, j, n, m, hold))}


MIN_USABLE = 4          # a row (column) is judged on the median of at least this many usable residuals
CLEAR = 0.6             # a repair leaving at most this fraction of the next best's roughness names its value alone


def _pairs(k: int, n: int) -> list[tuple[int, int]]:
    """The pairs of other rows (columns) a row (column) k is predicted from: its two nearest (`_near`)."""
    return [_near(k, n)]


def _line_medians(values, slews, loads_, kind: str, k: int,
                  mute=frozenset()) -> list[float | None]:
    """For row (column) k, per pair of `_pairs`: the median residual of its entries against the line through
    that pair's entries (in slew for a row, in load for a column), over the entries whose prediction is usable
    (see `_analysis`: neither the entry nor the values its prediction is made from in `mute`, the prediction not
    near zero); None where fewer than MIN_USABLE are."""
    n, m = len(values), len(values[0])
    out = []
    for p, q in _pairs(k, n if kind == "row" else m):
        xs = []
        for r in range(m if kind == "row" else n):
            i, j = (k, r) if kind == "row" else (r, k)
            if kind == "row":
                src = ((p, j), (q, j))
                pred = values[p][j] + (values[q][j] - values[p][j]) * (slews[k] - slews[p]) / (slews[q] - slews[p])
            else:
                src = ((i, p), (i, q))
                pred = values[i][p] + (values[i][q] - values[i][p]) * (loads_[k] - loads_[p]) / (loads_[q] - loads_[p])
            used = not {*src, (i, j)} & mute and abs(pred) >= ZERO * max(abs(values[a][b]) for a, b in src)
            if used:
                xs.append(residual(values[i][j], pred))
        out.append(_median(xs) if len(xs) >= MIN_USABLE else None)
    return out


def held_lines(values, slews, loads_, anchors=ANCHORS, mute=frozenset()) -> set[tuple[str, int]]:
    """The rows and columns an anchor point or the line rule holds (the rule: some pair of other lines gives a
    median over enough usable entries)."""
    n, m = len(values), len(values[0])
    out = set()
    for kind, count, idx in (("row", n, 0), ("column", m, 1)):
        for k in range(count):
            if k in {p[idx] for p in anchors} or any(x is not None for x in
                                                     _line_medians(values, slews, loads_, kind, k, mute)):
                out.add((kind, k))
    return out


def _line_flags(values, slews, loads_, anchors, line,
                mute=frozenset()) -> dict[tuple[str, int], float]:
    """('row', i) / ('column', j) -> its median residual (the least in magnitude over the pairs) of every row
    (column) through no anchor point that is off what every pair of other rows (columns) gives by a median
    residual past `line`."""
    n, m = len(values), len(values[0])
    out = {}
    for kind, count, idx in (("row", n, 0), ("column", m, 1)):
        for k in range(count):
            if k in {p[idx] for p in anchors}:
                continue
            meds = [x for x in _line_medians(values, slews, loads_, kind, k, mute) if x is not None]
            if meds and all(abs(x) > line for x in meds):
                out[(kind, k)] = min(meds, key=abs)
    return out


def _roughness(values, slews, loads_, mute=frozenset()) -> float:
    """The sum of the magnitudes of every usable residual of a table (both directions)."""
    a, b, _, _, ua, ub = _analysis(values, slews, loads_, mute)
    return sum(abs(a[i][j]) * ua[i][j] + abs(b[i][j]) * ub[i][j] for i in range(len(a)) for j in range(len(a[0])))


def _explaining(after: dict, found: dict, limit: float) -> list:
    """Of the things found off (`found`: each one's residuals, None where a direction does not hold), those whose
    repair alone leaves none of the others off (`after`: each one's findings once it is repaired); of those the
    ones off by more than `limit` in the most directions, then by the most (a neighbour predicted from a damaged
    value is off in the direction it shares with it; the damaged value in every direction that holds at it)."""
    cands = [e for e in sorted(found) if not after[e] & set(found)]
    if not cands:
        return []

    def key(e):
        rs = [abs(r) for r in (found[e] if isinstance(found[e], tuple) else (found[e],)) if r is not None]
        return (-sum(r > limit for r in rs), -max(rs, default=0.0))
    best = min(key(e) for e in cands)
    return [e for e in cands if key(e) == best]


def shape_faults(t: Table, anchors=ANCHORS, limit: float = SHAPE, hold: float = HOLD,
                 line: float = LINE, mute=frozenset()) -> list[tuple[str, tuple, str]]:
    """What is off its neighbours in one table: ('entry', (i, j), text), ('row', i, text), ('column', j, text).
    Where several values are off, the one whose repair (put back at its neighbours' prediction) leaves the table
    smoothest (`_roughness`) is named alone when it leaves it clearly smoother than any other's (CLEAR): its
    neighbours were off for it; otherwise every one, the smoothest repair first. Where several rows or columns are
    off, the one whose repair leaves none of the others off (`_explaining`), otherwise every one."""
    vals = [list(r) for r in t.values]
    n, m = len(vals), len(vals[0])
    out = []
    ent = _entry_flags(vals, t.slews, t.loads, anchors, limit, hold, mute)
    if ent:
        def repaired(i, j):
            w = [list(r) for r in vals]
            ra, rb = ent[(i, j)]
            ps = ([_predict(t.loads, vals[i], j)] if ra is not None else []) + \
                 ([_predict(t.slews, [vals[q][j] for q in range(n)], i)] if rb is not None else [])
            w[i][j] = sum(ps) / len(ps)
            return w
        rough = {e: _roughness(repaired(*e), t.slews, t.loads, mute) for e in ent}
        order = sorted(ent, key=lambda e: (rough[e], e))
        alone = order[:1] if len(order) == 1 or rough[order[0]] <= CLEAR * rough[order[1]] else order
        for (i, j) in (alone or ent):
            ra, rb = ent[(i, j)]
            parts = []
            if ra is not None and abs(ra) > limit:
                parts.append(f"its row gives {_predict(t.loads, vals[i], j):.5g} (residual {ra:+.2f})")
            if rb is not None and abs(rb) > limit:
                parts.append(f"its column gives {_predict(t.slews, [vals[q][j] for q in range(n)], i):.5g} "
                             f"(residual {rb:+.2f})")
            out.append(("entry", (i, j), f"point ({i}, {j}) (slew {t.slews[i]:g} ns, load {t.loads[j]:g} pF): "
                                         f"{vals[i][j]:g} is off its neighbours: " + ", ".join(parts)))
    lines = _line_flags(vals, t.slews, t.loads, anchors, line, mute)
    if lines:
        def repaired_line(kind, k):
            w = [list(r) for r in vals]
            for q in range(m if kind == "row" else n):
                i, j = (k, q) if kind == "row" else (q, k)
                w[i][j] = (_predict(t.slews, [vals[r][j] for r in range(n)], i) if kind == "row"
                           else _predict(t.loads, vals[i], j))
            return w
        after = {e: set(_line_flags(repaired_line(*e), t.slews, t.loads, anchors, line, mute)) for e in lines}
        alone = _explaining(after, lines, line)
        for kind, k in (alone or lines):
            at = f"slew {t.slews[k]:g} ns" if kind == "row" else f"load {t.loads[k]:g} pF"
            other = "columns" if kind == "row" else "rows"
            out.append((kind, k, f"{kind} {k} ({at}): off what its {other} give by a median residual of "
                                 f"{lines[(kind, k)]:+.2f} across it"))
    return out


def _all_tables(lib: Group, names: list[str]):
    """(ArcKey, kind, Table) of every delay, transition and power table of the named cells."""
    for k, g in timing_groups(lib).items():
        if k.cell in names:
            for kind, t in g.tables.items():
                yield k, kind, t
    for k, g in power_groups(lib).items():
        if k.cell in names:
            for kind, t in g.items():
                yield k, kind, t


def shape_findings(text: str, corner_key: str, names: list[str] | None = None) -> list[str]:
    """Every entry, row and column of every delay, transition and power table of the named logic cells (all by
    default) held to its neighbours (`shape_faults`); a table not on a 7 x 7 grid is the structure check's."""
    lib = parse_liberty(text)
    out = []
    for k, kind, t in _all_tables(lib, names or LOGIC):
        if len(t.values) != len(SLEWS) or any(len(r) != len(LOADS) for r in t.values) \
                or len(t.slews) != len(SLEWS) or len(t.loads) != len(LOADS):
            continue
        out += [f"{_where(k, kind, corner_key)} {txt}" for _, _, txt in shape_faults(t)]
    return out
