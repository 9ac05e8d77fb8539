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
  places does not); the file's voltage and temperature are its corner's;
- `liberty_resim_findings`: every delay and transition table of every arc, at one fixed point (`POINT`),
  against an ngspice run of the extracted cell on a bench of its own (sim/arcbench.py, not the
  characteriser's deck), within the specification's tolerance.liberty_resim (`within`). A halved or doubled
  table is 50 % or 100 % off there. tests/test_6_committed_views.py also shows, for every arc at every corner,
  that its rise and fall tables exchanged, or the table of another corner of its supply family put in its
  place, would be off by more than the tolerance at `POINT`.
What the re-simulation does not see: a table changed at other points only (the load-monotony above sees some
of that), and a table put in the place of one whose value at `POINT` is within the tolerance of it (dly_4's
A→Z cell_rise at typ and at slow_1p35V, two corners of different supply families, were 1.6 % apart there when
this was measured).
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
from adept_slice.sim import arcbench
from adept_slice.sim.char import LOADS, SLEWS, loads
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.verify.kit import RunLock
from adept_slice.views.lef import write_lef
from adept_slice.views.liberty import condition, lib_path

TOL = spec.value("tolerance.liberty_resim")
POINT = (3, 6)            # (slew index, load index) of the table point every table is re-simulated at: the
                          # middle input slew and the heaviest load (the cell's max_capacitance)
DELAY = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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


def timing_groups(lib: Group) -> dict[ArcKey, Timing]:
    """Every timing group of every cell's output pins, by (cell, pin, related pin, when)."""
    out = {}
    for c in lib.sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                k = ArcKey(c.args[0], p.args[0], t.attrs.get("related_pin", ""), t.attrs.get("when", ""))
                if k in out:
                    raise ValueError(f"Liberty line {t.line}: a second timing group {k.text()}")
                tm = Timing(t.attrs.get("timing_sense", ""), t.line)
                for g in t.groups:
                    if g.kind in TABLES:
                        if g.kind in tm.tables:
                            raise ValueError(f"Liberty line {g.line}: a second {g.kind} in {k.text()}")
                        tm.tables[g.kind] = _table(g)
                out[k] = tm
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
    return out


def table_faults(t: Table, name: str) -> list[str]:
    """What is wrong with one delay or transition table by itself (no simulation)."""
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


def bench(name: str, corner_key: str, th: arcbench.Thresholds,
          point: tuple[int, int] = POINT) -> dict[tuple[ArcKey, str], float]:
    """(arc, table kind) -> the bench's value at `point` of the specification's grid, every arc of the cell at
    the corner: one ngspice run per output. Kept in build/CELL/arcbench/ under a key of every deck (netlist
    included), so the committed file and a damaged copy are judged against the same runs."""
    logic = cells.get(name).logic
    s, c = SLEWS[point[0]], loads(name)[point[1]]
    arcs = expected_arcs(name)
    out = {}
    for o in logic.outputs:
        mine = [x for x in arcs if x[0].out == o]
        decks = arcbench.deck(name, arcbench.cell_netlist(name), logic, o, [x[3] for x in mine], corner_key, s, c, th)[0]
        key = hashlib.sha256(("arcbench1" + decks).encode()).hexdigest()
        cache = cell_dir(name) / "arcbench" / f"{corner_key}_{o}_{point[0]}_{point[1]}.json"
        with RunLock(cache.with_suffix("")):               # parallel tests wait for one run, not start another
            got = None
            if cache.is_file():
                data = json.loads(cache.read_text())
                if data.get("key") == key:
                    got = data["values"]
            if got is None:
                m = arcbench.measure(name, corner_key, o, [x[3] for x in mine], s, c, th)
                got = [[x.delay, x.transition] for x in m]
                tmp = cache.with_name(f".{cache.name}.{os.getpid()}")
                tmp.write_text(json.dumps({"key": key, "values": got}))
                tmp.replace(cache)
        for (k, _, edge, _), (d, tr) in zip(mine, got):
            out[(k, DELAY[edge][0])] = d
            out[(k, DELAY[edge][1])] = tr
    return out


def compare(groups: dict[ArcKey, Timing], sim: dict[tuple[ArcKey, str], float], corner_key: str,
            point: tuple[int, int] = POINT, tol: float = TOL) -> list[str]:
    """Each (arc, table) the bench measured against the table's value at `point`: one line per table off by
    more than `tol`, naming cell, related pin → pin, table and corner."""
    out = []
    i, j = point
    for (k, kind), v in sim.items():
        g = groups.get(k)
        t = g.tables.get(kind) if g else None
        where = f"{k.text()} {kind} at {corner_key} ({KIT_CORNERS[corner_key].name})"
        if t is None:
            out.append(f"{where}: no table")
            continue
        try:
            lv = t.values[i][j]
        except IndexError:
            out.append(f"{where}: no value at index ({i}, {j})")
            continue
        if not within(lv, v, tol):
            off = f" ({lv / v - 1:+.1%})" if math.isfinite(lv / v if v else math.nan) else ""
            out.append(f"{where}: Liberty {lv:g} ns, bench {v:.5g} ns{off} at slew "
                       f"{t.slews[i] if i < len(t.slews) else '?'} ns, load {t.loads[j] if j < len(t.loads) else '?'} pF")
    return out


def liberty_resim_findings(text: str, corner_key: str, names: list[str] | None = None) -> list[str]:
    """Every delay and transition table of every arc of the named logic cells (all by default) at `POINT`
    against the bench (see `bench`)."""
    lib = parse_liberty(text)
    th, groups = thresholds(lib), timing_groups(lib)
    out = []
    for n in names or LOGIC:
        out += compare(groups, bench(n, corner_key, th), corner_key)
    return out


def liberty_findings(path: Path | None = None, corner_key: str = "typ", names: list[str] | None = None) -> list[str]:
    """Both Liberty checks of one corner's file (the committed one by default)."""
    text = Path(path or lib_path(corner_key)).read_text()
    return liberty_structure_findings(text, corner_key) + liberty_resim_findings(text, corner_key, names)
