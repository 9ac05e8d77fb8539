"""The switch slices' figures held to benches of their own.

`reports/switch.json`, the slice tables of `reports/switch.md` and what `sim/switch.py` computes now are held,
slice by slice (every `hdr_*` and `ftr_*` cell) and corner by corner (the specification's device corners and the
kit's 1.5 V corners), to benches written here, which share no deck with `sim/switch.py`:

- the extraction bench: the slice's Magic rc extraction (the netlist the report's bench reads), every slice of
  the library in one deck per corner, each bias condition an instance of its own (nothing altered between
  operating points), each figure metered by a 0 V source in series with the pin whose current it is:
  on-resistance, the switched rail's pin 50 mV from the true supply with the gate on; off current, the gate off
  and the switched rail collapsed onto the other supply, current into a header's true VDD pin (what it draws
  from VDD) or into a footer's VSSV pin. Gate capacitance by a charge bench of its own: the gate pin held at
  0 V by a switch, then charged by a constant current with the slice's other pins at their supplies (the
  switched rail on the true one); the current times the time the gate takes to reach the supply is its charge,
  over the supply its capacitance.
- the schematic bench: the same decks on the cell's hand-written CDL (`cdl/CELL.cdl`, the kit's models, the
  device given the finger count the cell is drawn with), no extraction. Wiring only adds to what it gives: metal,
  contacts and vias in series with the channel, wiring capacitance on the gate, and the drawn junctions against
  the kit formula's for that many fingers.

A figure of the report or of `sim/switch.py` must agree with the extraction bench within `tolerance.switch_resim`
(both sides; an off current within `tolerance.switch_current_floor_fa` where that is more). The extraction
bench's on-resistance and gate capacitance must lie at or above the schematic bench's, by at most
`tolerance.switch_wiring` (below by no more than `switch_resim`), its off current at or above the schematic's
(no bound above: at a few fA, −40 °C, the drawn junctions leak up to 2.6 times the schematic's). A finding names
slice, corner and figure.
Area: the report's against the cell's prBoundary in its drawn GDS, and the tables' products (Ron·area,
Ron·Ioff) against the bench's figures.

Not held: the off current with the switched rail at its own supply (`sim/switch.py`'s `ioff_vddv1`,
`ioff_vssv0`; the tables' "Ioff VDDV=VDD" and "Ioff VSSV=0" columns): zero to within a few fA, no figure a bench
resolves; the channel-length sweeps, the NWell-on-VDDV variant and the footer isolation experiment of the report.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adept_slice import spec
from adept_slice.paths import BUILD, REPORTS
from adept_slice.spec import Corner

DROP = 0.05                # V across the switch for the on-resistance (the report's definition)
GATE_T0 = 1e-9             # s: the gate is released and its charging current starts
GATE_RAMP = 10e-12         # s: the charging current's rise
GATE_DENSITY = 10e-6       # A per µm² of gate (W·L of the CDL): every slice reaches its supply in a few ns
GATE_MAX = 40e-15          # F per µm² of gate: more than any slice has (wiring included); bounds the transient
CLAMP = 0.3                # V above the supply: a diode ends the charging there, after the measurement

# our figure -> (what it is, unit, scale from SI)
WHAT = {"ron": ("on-resistance", "Ω", 1.0), "ioff": ("off current", "pA", 1e12), "cg": ("gate capacitance", "fF", 1e15),
        "area": ("area", "µm²", 1.0), "ron_area": ("Ron·area", "Ω·µm²", 1.0), "ron_ioff": ("Ron·Ioff", "Ω·pA", 1e12)}
# the names sim/switch.py's results give our figures, per kind of slice
SWITCH_KEYS = {"header": {"ron": "ron", "ioff": "ioff_vddv0", "cg": "cg"},
               "footer": {"ron": "ron", "ioff": "ioff_vssv1", "cg": "cg"}}
# reports/switch.json: slices.<cell>.<corner>.<key> (a per-corner figure) and slices.<cell>.<key> (the cell's)
JSON_KEYS = {"header": {"ron_ohm": ("ron", 1.0), "ioff_vddv0_pA": ("ioff", 1e12), "cg_fF": ("cg", 1e15)},
             "footer": {"ron_ohm": ("ron", 1.0), "ioff_vssv1_pA": ("ioff", 1e12), "cg_fF": ("cg", 1e15)}}
# figures of the json that are no figure of ours: said, not held (see the module's docstring)
JSON_UNHELD = {"ioff_vddv1_pA", "ioff_vssv0_pA"}
# the corners the report keeps in its json for every slice (reports/switch.py: the device corners it names there)
JSON_CORNERS = ("tt", "tt125")
# reports/switch.md: the columns of its slice tables that are figures of ours (header text -> figure)
MD_COLUMNS = {"header": {"Ron Ω": "ron", "Ioff VDDV=0 pA": "ioff", "Cg fF": "cg", "area µm²": "area",
                         "Ron·area Ω·µm²": "ron_area", "Ron·Ioff Ω·pA": "ron_ioff"},
              "footer": {"Ron Ω": "ron", "Ioff VSSV=VDD pA": "ioff", "Cg fF": "cg", "area µm²": "area",
                         "Ron·area Ω·µm²": "ron_area", "Ron·Ioff Ω·pA": "ron_ioff"}}
# columns of those tables that are no figure of ours: said, not held (see the module's docstring)
MD_UNHELD = {"cell", "corner", "VDD V", "Ioff VDDV=VDD pA", "Ioff VSSV=0 pA"}

# pins of each kind: (gate, the true supply the channel connects, the switched rail, the other rail)
PINS = {"header": ("SLEEP", "VDD", "VDDV", "VSS"), "footer": ("SLEEP_B", "VSS", "VSSV", "VDD")}


class CheckError(ValueError):
    """A figure or report that cannot be read: the check fails (never a pass)."""


def tolerances(data: dict | None = None) -> tuple[float, float, float]:
    """(switch_resim, switch_wiring, the current floor in A) from the specification."""
    return (float(spec.value("tolerance.switch_resim", data)), float(spec.value("tolerance.switch_wiring", data)),
            float(spec.value("tolerance.switch_current_floor_fa", data)) * 1e-15)


def slices() -> list[str]:
    """Every switch slice of the library: the header (hdr_*) and footer (ftr_*) cells."""
    from adept_slice.layout import cells
    return [n for n in cells.all_cells() if n.startswith(("hdr_", "ftr_"))]


def kind(cell: str) -> str:
    if cell.startswith("hdr_"):
        return "header"
    if cell.startswith("ftr_"):
        return "footer"
    raise ValueError(f"{cell} is no switch slice")


def corners() -> dict[str, Corner]:
    """The corners the switch figures are taken at, by the report's names: the specification's device corners
    (tt, ss, ff, tt125) and the kit's 1.5 V Liberty corners (by their Liberty names)."""
    out = dict(spec.device_corners())
    out.update({c.name: c for c in spec.kit_corners().values() if c.family == 1.5})
    return out


def figure_name(fig: str) -> str:
    what, unit, _ = WHAT[fig]
    return f"{what} ({unit})"


# --------------------------------------------------------------------------------------------------------------
# the netlists: schematic (CDL) and extraction

def _um(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(u|n|m|p)?", v.strip(), re.I)
    if not m:
        raise ValueError(f"length {v!r} not understood")
    return float(m.group(1)) * {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, "": 1e6}[(m.group(2) or "").lower()]


def schematic_subckt(cell: str) -> tuple[str, list[str], float]:
    """(subcircuit <cell>_sch in ngspice form, its ports, the gate area W·L in µm² of its devices) from the cell's
    hand-written CDL: each M line written as the kit's device subcircuit (X) with the finger count the cell is
    drawn with (`ng`: the kit's model then takes the junctions of that many fingers)."""
    from adept_slice.layout import cells
    from adept_slice.verify import cdl
    sc = cdl.ours(cell)
    if not sc.devices:
        raise ValueError(f"{cell}: its CDL has no device")
    ng = int(cells.get(cell).params["fingers"])
    lines, area = [f".subckt {cell}_sch {' '.join(sc.ports)}"], 0.0
    for dev in sc.devices:
        params = dict(p.lower().split("=", 1) for p in dev[6:] if "=" in p)
        if "w" not in params or "l" not in params or "ng" in params:
            raise ValueError(f"{cell}: device {dev[0]} needs w and l and no ng of its own")
        area += _um(params["w"]) * _um(params["l"]) * float(params.get("m", 1))
        lines.append(" ".join(["X" + dev[0][1:], *dev[1:], f"ng={ng}"]))
    lines.append(".ends")
    return "\n".join(lines), list(sc.ports), area


def extracted(cell: str) -> tuple[Path, str]:
    """The slice's rc extraction (the netlist the report's bench reads) and its top cell."""
    from adept_slice.layout.build import build, cell_dir
    from adept_slice.sim.pex import extract
    d, gds = build(cell)
    return extract(gds, d.name, cell_dir(cell) / "pex", mode="rc"), d.name


def extracted_subckt(cell: str) -> tuple[str, list[str]]:
    """(the extraction's netlist with its subcircuit renamed <cell>_ext; its ports)."""
    from adept_slice.sim.pex import ports
    path, top = extracted(cell)
    text = path.read_text()
    n = len(re.findall(rf"^\.subckt\s+{re.escape(top)}\s", text, re.M | re.I))
    if n != 1:
        raise ValueError(f"{path}: {n} subcircuits named {top}, not one")
    return re.sub(rf"^(\.subckt\s+){re.escape(top)}(\s)", rf"\g<1>{cell}_ext\2", text, flags=re.M | re.I), \
        ports(path, top)


def gds_area(cell: str) -> float:
    """µm²: the cell's prBoundary in its drawn GDS (build/CELL/CELL.gds)."""
    import gdstk
    from adept_slice.layout.build import build
    from adept_slice.layout.rules import layer
    _, gds = build(cell)
    lay, dt = layer("prBoundary.boundary")
    tops = [c for c in gdstk.read_gds(str(gds)).top_level() if c.name == cell]
    if len(tops) != 1:
        raise CheckError(f"{gds}: no top cell {cell}")
    boxes = [p.bounding_box() for p in tops[0].polygons if (p.layer, p.datatype) == (lay, dt)]
    if len(boxes) != 1:
        raise CheckError(f"{gds}: {len(boxes)} prBoundary shapes in {cell}, not one")
    (x0, y0), (x1, y1) = boxes[0]
    return (x1 - x0) * (y1 - y0)


# --------------------------------------------------------------------------------------------------------------
# the decks

def _inst(name: str, sub: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{sub}: no net for port(s) {missing}")
    return f"X{name} " + " ".join(nets[p] for p in ports) + f" {sub}"


def _header(c: Corner) -> str:
    return (f"* {c.name}: {c.lib}, {c.vdd:g} V, {c.temp:g} C\n.lib cornerMOSlv.lib {c.lib}\n"
            f".lib cornerMOShv.lib {c.lib}\n.temp {c.temp:g}\n.option gmin=1e-15\n")


def _supplies(cell: str, v: float) -> tuple[float, float, float, float]:
    """(true supply, other rail, gate on, gate off) levels of a slice at supply v."""
    return (v, 0.0, 0.0, v) if kind(cell) == "header" else (0.0, v, v, 0.0)


def dc_deck(cells: list[str], corner: Corner, netlists: dict[str, tuple[str, list[str], str]]) -> str:
    """One operating point of every slice in `cells`, each as two instances side by side: on (gate on, the
    switched rail DROP from the true supply towards the other rail) and off (gate off, the switched rail on the
    other rail's level: collapsed). Meters: 0 V sources between each bias and its pin, the current into the pin
    being i(meter). netlists: cell -> (netlist text, ports, subcircuit name)."""
    v = corner.vdd
    L = [f"* switch slices, DC: on-resistance and off current, one instance per condition", _header(corner),
         *dict.fromkeys(t for t, _, _ in netlists.values())]
    res = []
    for i, cell in enumerate(cells):
        _, ports, sub = netlists[cell]
        gate, true, sw, other = PINS[kind(cell)]
        t_v, o_v, g_on, g_off = _supplies(cell, v)
        sw_on = t_v - DROP if kind(cell) == "header" else t_v + DROP
        for tag, g, s in ((f"s{i}on", g_on, sw_on), (f"s{i}off", g_off, o_v)):
            L += [f"V{tag}g {tag}g 0 {g}", f"V{tag}o {tag}o 0 {o_v}",
                  f"V{tag}tb {tag}tb 0 {t_v}", f"V{tag}tm {tag}tb {tag}t 0",
                  f"V{tag}sb {tag}sb 0 {s}", f"V{tag}sm {tag}sb {tag}s 0",
                  _inst(tag, sub, ports, {gate: f"{tag}g", true: f"{tag}t", sw: f"{tag}s", other: f"{tag}o"})]
        # the on current leaves a header's VDDV pin (negative into it) and enters a footer's VSSV pin
        sign = -1 if kind(cell) == "header" else 1
        res += [f"let ron_{i} = {DROP} / ({sign} * i(vs{i}onsm))",
                f"let ioff_{i} = i(vs{i}off{'tm' if kind(cell) == 'header' else 'sm'})",
                f'echo "RESULT ron_{i} $&ron_{i}"', f'echo "RESULT ioff_{i} $&ioff_{i}"']
    L += [".control", "op", *res, ".endc", ".end"]
    return "\n".join(L) + "\n"


def cap_deck(cells: list[str], corner: Corner, netlists: dict[str, tuple[str, list[str], str]],
             areas: dict[str, float]) -> str:
    """The gate charge of every slice: its gate held at 0 V by a switch until GATE_T0, then charged by a
    constant current (GATE_DENSITY per µm² of gate); the true supply and the switched rail at the true supply's
    level, the other rail at its own. cg = current × (time at the supply − start) / supply."""
    v = corner.vdd
    L = ["* switch slices: gate charge by a constant current", _header(corner),
         *dict.fromkeys(t for t, _, _ in netlists.values()),
         ".model gclamp d(is=1e-15)", f".model ghold sw(vt={v / 2} vh=0 ron=1 roff=1e15)",
         f"Vhold hold 0 PWL(0 {v} {GATE_T0 - 2 * GATE_RAMP} {v} {GATE_T0 - GATE_RAMP} 0)",
         f"Vclamp clampn 0 {v + CLAMP}"]
    res = []
    t0 = GATE_T0 + GATE_RAMP / 2                  # the ramp's charge is that of a step at its middle
    for i, cell in enumerate(cells):
        _, ports, sub = netlists[cell]
        gate, true, sw, other = PINS[kind(cell)]
        t_v, o_v, _, _ = _supplies(cell, v)
        tag, cur = f"c{i}", GATE_DENSITY * areas[cell]
        L += [f"V{tag}t {tag}t 0 {t_v}", f"V{tag}s {tag}s 0 {t_v}", f"V{tag}o {tag}o 0 {o_v}",
              f"S{tag} {tag}g 0 hold 0 ghold", f"I{tag} 0 {tag}g PWL(0 0 {GATE_T0} 0 {GATE_T0 + GATE_RAMP} {cur:.6g})",
              f"D{tag} {tag}g clampn gclamp",
              _inst(tag, sub, ports, {gate: f"{tag}g", true: f"{tag}t", sw: f"{tag}s", other: f"{tag}o"})]
        res += [f"meas tran t_{i} when v({tag}g)={v} rise=1", f"let cg_{i} = {cur:.6g} * (t_{i} - {t0:.6g}) / {v}",
                f'echo "RESULT cg_{i} $&cg_{i}"']
    end = GATE_T0 + GATE_MAX * v / GATE_DENSITY
    L += [".control", f"tran 1p {end:.4g} 0 2p", *res, ".endc", ".end"]
    return "\n".join(L) + "\n"


def _netlists(cells: list[str], source: str) -> tuple[dict, dict]:
    nl, areas = {}, {}
    for c in cells:
        text, ports, areas[c] = schematic_subckt(c)
        if source == "extraction":
            text, ports = extracted_subckt(c)
            nl[c] = (text, ports, f"{c}_ext")
        elif source == "schematic":
            nl[c] = (text, ports, f"{c}_sch")
        else:
            raise ValueError(f"bench source {source!r}: extraction or schematic")
    return nl, areas


def bench(cells: list[str], corner: Corner, source: str = "extraction", cache: bool = True) -> dict[str, dict]:
    """cell -> {ron (Ω), ioff (A), cg (F)} at one corner from this module's benches, on the extraction or the
    schematic. Kept under build/switchcheck/ keyed by the two decks (netlists included): parallel test workers
    run them once. A figure the bench does not give raises."""
    from adept_slice.sim.spice import run
    from adept_slice.verify.kit import RunLock
    nl, areas = _netlists(cells, source)
    dc, cap = dc_deck(cells, corner, nl), cap_deck(cells, corner, nl, areas)
    key = hashlib.sha256((dc + cap).encode()).hexdigest()[:16]
    where = BUILD / "switchcheck" / f"{source}_{corner.name}_{key}"
    with RunLock(where):
        f = where / "figures.json"
        if cache and f.is_file():
            return json.loads(f.read_text())
        a, b = run(dc), run(cap)
        out = {c: {"ron": a[f"ron_{i}"], "ioff": a[f"ioff_{i}"], "cg": b[f"cg_{i}"]} for i, c in enumerate(cells)}
        bad = [f"{c} {k}" for c, m in out.items() for k, x in m.items() if not (math.isfinite(x) and x > 0)]
        if bad:
            raise CheckError(f"the {source} bench at {corner.name} gave no positive figure for {', '.join(bad)}")
        where.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps(out, indent=1))
        return out


def own(source: str = "extraction", keys: list[str] | None = None, jobs: int = 4) -> dict[str, dict[str, dict]]:
    """corner -> cell -> {ron, ioff, cg, area} of every slice from this module's benches (area: the GDS's)."""
    cs = corners()
    keys = list(cs) if keys is None else keys
    cells = slices()
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        got = dict(zip(keys, ex.map(lambda k: bench(cells, cs[k], source), keys)))
    areas = {c: gds_area(c) for c in cells}
    return {k: {c: {**m, "area": areas[c]} for c, m in got[k].items()} for k in keys}


def switch_figures(cells: list[str] | None = None, keys: list[str] | None = None, jobs: int = 4,
                   pex: dict | None = None) -> dict:
    """corner -> cell -> {ron, ioff, cg, area} as sim/switch.py computes them now (its decks on the slice's
    extraction, slice_pex's area), for the given slices (all) at the given corners (all of corners()).
    pex: cell -> (netlist, top, area) to use instead of slice_pex's (a patched copy has no build of its own)."""
    from adept_slice.sim.switch import measure_corner, measure_footer_corner, slice_pex
    cs = corners()
    cells = slices() if cells is None else cells
    keys = list(cs) if keys is None else keys

    def one(cell):
        path, top, area = (pex or {}).get(cell) or slice_pex(cell)
        m = measure_corner if kind(cell) == "header" else measure_footer_corner
        out = {}
        for k in keys:
            r = m(Path(path), top, cs[k])
            out[k] = {f: r.get(name) for f, name in SWITCH_KEYS[kind(cell)].items()} | {"area": area}
        return cell, out
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        got = dict(ex.map(one, cells))
    return {k: {c: got[c][k] for c in cells} for k in keys}


def switch_figures_patched(patch: Path, cells: list[str] | None = None, keys: list[str] | None = None,
                           work: Path | None = None, jobs: int = 4) -> dict:
    """switch_figures run from a copy of the package with the fault file `patch` applied
    (verify.faults.run_patched), on this checkout's slice extractions."""
    from adept_slice.sim.switch import slice_pex
    from adept_slice.verify.faults import run_patched
    cells = slices() if cells is None else cells
    pex = {c: tuple(str(x) if isinstance(x, Path) else x for x in slice_pex(c)) for c in cells}
    return run_patched(patch, "adept_slice.sim.switchcheck:switch_figures", (),
                       {"cells": cells, "keys": keys, "jobs": jobs, "pex": pex}, work=work, timeout=1800)


# --------------------------------------------------------------------------------------------------------------
# the judgement

def within(ref: float, got, tol: float, floor: float = 0.0) -> bool:
    """got agrees with ref within the relative tolerance tol, on either side, or within `floor` (the same unit)
    where that is more; no number never agrees."""
    if not _number(got) or not _number(ref) or (ref == 0 and floor <= 0):
        return False
    return abs(got - ref) <= max(tol * abs(ref), floor)


def wired(sch: float, ext, resim: float, wiring: float | None) -> bool:
    """The extraction's figure against the schematic's: at or above it (wiring only adds) within the benches'
    own agreement below, by at most `wiring` above (no bound above: None)."""
    if not _number(ext) or not _number(sch) or sch <= 0:
        return False
    return ext / sch - 1 >= -resim and (wiring is None or ext / sch - 1 <= wiring)


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _derived(m: dict) -> dict:
    """The tables' products from a bench's figures."""
    out = dict(m)
    if _number(m.get("ron")) and _number(m.get("area")):
        out["ron_area"] = m["ron"] * m["area"]
    if _number(m.get("ron")) and _number(m.get("ioff")):
        out["ron_ioff"] = m["ron"] * m["ioff"]
    return out


def compare(got: dict, ref: dict, what: str, tol: float | None = None, floor: float | None = None) -> list[str]:
    """Findings for every figure of `got` (corner -> cell -> figure -> SI value) against the bench's `ref` (the
    same shape): a figure the bench has no value for, or that is no number, or off by more than tol (default
    tolerance.switch_resim; an off current also within the current floor, tolerance.switch_current_floor_fa,
    where that is more), is a finding naming slice, corner and figure."""
    t = tolerances()
    tol = t[0] if tol is None else tol
    floor = t[2] if floor is None else floor
    out = []
    for k, row in got.items():
        for c, m in row.items():
            r = _derived(ref.get(k, {}).get(c, {}))
            for f, x in m.items():
                if f not in WHAT:
                    out.append(f"{what}: {c} {k} {f}: no bench holds this figure")
                    continue
                name = f"{what}: {c} {k} {figure_name(f)}"
                if not _number(x):
                    out.append(f"{name}: {x!r} is no figure")
                elif not _number(r.get(f)):
                    out.append(f"{name}: the bench has no figure to hold it to")
                elif not within(r[f], x, tol, {"ioff": floor, "ron_ioff": floor * abs(r.get("ron", 0))}.get(f, 0.0)):
                    s = WHAT[f][2]
                    out.append(f"{name}: {x * s:.4g} against the bench's {r[f] * s:.4g} ({x / r[f] - 1:+.1%}, "
                               f"tolerance ±{tol:.0%})")
    return out


def against_schematic(ext: dict, sch: dict, data: dict | None = None) -> list[str]:
    """The extraction bench against the schematic bench (corner -> cell -> figure): ron and cg at or above the
    schematic's by at most tolerance.switch_wiring; ioff at or above it (the drawn junctions add to a few fA of
    subthreshold current at −40 °C up to 2.6 times the schematic's: no bound above)."""
    resim, wiring, _ = tolerances(data)
    out = []
    for k, row in ext.items():
        for c, m in row.items():
            for f in ("ron", "ioff", "cg"):
                s, x = sch.get(k, {}).get(c, {}).get(f), m.get(f)
                if wired(s, x, resim, None if f == "ioff" else wiring):
                    continue
                name = f"extraction against schematic: {c} {k} {figure_name(f)}"
                if not (_number(s) and _number(x) and s > 0):
                    out.append(f"{name}: no figure ({x!r} against {s!r})")
                else:
                    sc = WHAT[f][2]
                    out.append(f"{name}: {x * sc:.4g} against {s * sc:.4g} ({x / s - 1:+.1%}; allowed "
                               f"-{resim:.0%} to " + ("any above)" if f == "ioff" else f"+{wiring:.0%})"))
    return out


# --------------------------------------------------------------------------------------------------------------
# the committed report

def report_figures(path: Path) -> dict:
    """The table of figures of a report's JSON (its "figures"); CheckError when the file is missing, no JSON, or
    holds no such table."""
    try:
        F = json.loads(Path(path).read_text())["figures"]
        if not isinstance(F, dict):
            raise TypeError("figures is no table")
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    except (ValueError, KeyError, TypeError) as e:
        raise CheckError(f"{path} is no report's figures: {e}") from None
    return F


def committed_json(path: Path = REPORTS / "switch.json") -> dict:
    """corner -> cell -> figure -> SI value from reports/switch.json, and the cell's area at every corner it
    has. Every slice must be there with its area and its figures at JSON_CORNERS; a figure key no bench holds is
    kept (compare() names it). CheckError when the file is missing or unreadable, or a slice is missing."""
    F = report_figures(path)
    out: dict = {}
    cells = slices()
    missing = []
    for c in cells:
        kd = kind(c)
        pre = f"slices.{c}."
        own_keys = {k[len(pre):]: x for k, x in F.items() if k.startswith(pre)}
        area = own_keys.pop("area_um2", None)
        if area is None:
            missing.append(f"{pre}area_um2")
        for k in JSON_CORNERS:
            for key in JSON_KEYS[kd]:
                if key != "cg_fF" and f"{k}.{key}" not in own_keys:
                    missing.append(f"{pre}{k}.{key}")
        for sub, x in own_keys.items():
            k, _, key = sub.partition(".")
            if key in JSON_UNHELD:
                continue
            if not key:
                out.setdefault("-", {}).setdefault(c, {})[sub] = x
                continue
            fig, scale = JSON_KEYS[kd].get(key, (key, None))
            out.setdefault(k, {}).setdefault(c, {})[fig] = x / scale if scale and _number(x) else x
        for k in out:
            if k != "-" and c in out[k] and area is not None:
                out[k][c]["area"] = area
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return out


def committed_md(path: Path = REPORTS / "switch.md") -> dict:
    """corner -> cell -> figure -> SI value from the slice tables of reports/switch.md (every table with the
    columns cell, corner and Ron Ω; a cell and corner in two tables must give the same figures). Every slice
    must be there at every device corner of the specification, every header also at the 1.5 V corners.
    CheckError when the file is missing, a row or number does not parse, or a slice or column is missing."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    out: dict = {}
    lines = text.splitlines()
    i = 0
    tables = 0
    while i < len(lines):
        if not lines[i].startswith("|"):
            i += 1
            continue
        head = [h.strip() for h in lines[i].strip().strip("|").split("|")]
        j = i + 2
        rows = []
        while j < len(lines) and lines[j].startswith("|"):
            rows.append([x.strip() for x in lines[j].strip().strip("|").split("|")])
            j += 1
        if {"cell", "corner", "Ron Ω"} <= set(head):
            tables += 1
            for r in rows:
                if len(r) != len(head):
                    raise CheckError(f"{path}: row {' | '.join(r)} has {len(r)} cells, its table {len(head)}")
                row = dict(zip(head, r))
                c, k = row["cell"], row["corner"]
                if c not in slices():
                    raise CheckError(f"{path}: {c} is no slice of the library")
                cols = MD_COLUMNS[kind(c)]
                unknown = [h for h in head if h not in cols and h not in MD_UNHELD]
                if unknown:
                    raise CheckError(f"{path}: columns {unknown} of the {c} table are held by no bench")
                for h, fig in cols.items():
                    if h not in row:
                        continue
                    try:
                        x = float(row[h]) / WHAT[fig][2]
                    except ValueError:
                        raise CheckError(f"{path}: {c} {k} {h}: {row[h]!r} is no number") from None
                    prev = out.setdefault(k, {}).setdefault(c, {}).get(fig)
                    if prev is not None and prev != x:
                        raise CheckError(f"{path}: {c} {k} {h} given twice, {prev} and {x}")
                    out[k][c][fig] = x
        i = j
    if not tables:
        raise CheckError(f"{path}: no slice table (columns cell, corner, Ron Ω)")
    need = [(c, k) for c in slices() for k in spec.device_corners()]
    need += [(c, k) for c in slices() if kind(c) == "header" for k in corners() if k not in spec.device_corners()]
    missing = [f"{c} {k}" for c, k in need if not {"ron", "ioff", "cg"} <= set(out.get(k, {}).get(c, {}))]
    if missing:
        raise CheckError(f"{path}: no Ron, Ioff and Cg of {', '.join(missing)}")
    return out


def check_committed(ref: dict, json_path: Path = REPORTS / "switch.json", md_path: Path = REPORTS / "switch.md",
                    tol: float | None = None) -> list[str]:
    """Findings of the committed report (json and md) against the extraction bench's figures `ref` (from own()).
    A report that cannot be read is a finding."""
    out = []
    for name, read, path in (("reports/switch.json", committed_json, json_path),
                             ("reports/switch.md", committed_md, md_path)):
        try:
            got = read(path)
        except CheckError as e:
            out.append(f"{name}: {e}")
            continue
        cell_level = got.pop("-", {})
        for c, m in cell_level.items():
            out += [f"{name}: {c} {k}: no bench holds this figure" for k in m]
        # the corners the bench has; a report corner the bench does not have is a finding
        for k in got:
            if k not in ref:
                out.append(f"{name}: corner {k} is none of the bench's ({', '.join(ref)})")
        out += compare({k: v for k, v in got.items() if k in ref}, ref, name, tol)
    return out
