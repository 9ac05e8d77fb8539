"""Place and route a block of kit cells and adept-slice cells with OpenROAD (pnr.tcl), stream it to GDS and
write its LVS netlist.

Gated blocks get a switch column at the core's left edge: per row `iso_l | k header slices | iso_r` (lv
slices, a lone-row well each), or the same in both rows of a row pair (hv slices, whose wells merge through
the flipped row). Slices fill the rows (pairs) from the bottom; rows without a switch block keep the column
area free so that the true-VDD straps pass over it. True VDD (the slices' and the retention cells' VDD pins,
all on Metal3) is drawn by pnr.tcl on Metal3 / Metal5 only; the grid of VDDV and VSS is pdngen's.
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import CDL_DIR, LEF, LIB_DIR

TCL = Path(__file__).with_name("pnr.tcl")
ROW_H = 3.78
SITE_W = 0.48
MARGIN_X = 6.72       # room for the core ring (Metal4/Metal5, 4.4 um) and the pins
MARGIN_Y = 7.56        # initialize_floorplan snaps smaller y margins and loses a row
UTIL = 0.55            # target cell utilisation of the core outside the switch column
ISO = ("iso_l", "iso_r")
# default slice counts (total header slices) for the FIFO case: one lv slice per row, as in the prototype
# (14 rows there), an hv slice in every row of every pair; not sized against the block's current
DEFAULT_SLICES = {"hdr_lv_x2": 20, "hdr_hv_x2": 20}
FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8")


class FlowError(RuntimeError):
    """The flow stopped: the message says where and names the log."""


@dataclass
class Routed:
    top: str
    out: Path
    odb: Path
    def_: Path
    verilog: Path           # routed, with fillers
    gds: Path
    cdl: Path               # the LVS CDL: block + kit + our subcircuits
    drvs: int
    core_area_um2: float
    cell_area_um2: dict[str, float]     # "switch", "retention", "logic", "fill"
    times: dict[str, float]
    log: Path
    gated: bool = False
    slice_cell: str | None = None
    slices: int = 0
    rows: int = 0
    core_w_um: float = 0.0
    column: dict[int, list[str]] = field(default_factory=dict)


# ------------------------------------------------------------------------------------------------ LEF

@dataclass
class Macro:
    name: str
    width: float
    height: float
    cls: str
    pins: dict[str, str]       # pin -> USE (SIGNAL, POWER, GROUND, ...)


def _parse_lef(text: str) -> dict[str, Macro]:
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        cls = re.search(r"^\s*CLASS ([^;]+);", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.S | re.M):
            use = re.search(r"USE (\w+)", p.group(2))
            pins[p.group(1)] = use.group(1) if use else "SIGNAL"
        out[m.group(1)] = Macro(m.group(1), float(size.group(1)) if size else 0.0,
                                float(size.group(2)) if size else 0.0, cls.group(1).strip() if cls else "", pins)
    return out


def kit_lef_dir() -> Path:
    return kit_path(*STDCELL, "lef")


@lru_cache(maxsize=None)
def _lef_cached(path: str, mtime: float) -> dict[str, Macro]:
    return _parse_lef(Path(path).read_text())


def macros() -> dict[str, Macro]:
    """Every macro the flow reads: the kit's standard cells and ours."""
    out = {}
    for p in (kit_lef_dir() / "sg13g2_stdcell.lef", LEF):
        out.update(_lef_cached(str(p), p.stat().st_mtime))
    return out


def our_cells() -> set[str]:
    return set(_lef_cached(str(LEF), LEF.stat().st_mtime))


# ------------------------------------------------------------------------------------------------ netlist

_INST = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+([A-Za-z_\\][^\s(]*)\s*\((.*?)\)\s*;", re.M | re.S)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg", "supply0", "supply1"}


def instances(verilog: str) -> list[tuple[str, str, list[str]]]:
    """(master, instance, connected pin names) of a flat structural module."""
    out = []
    for m in _INST.finditer(verilog):
        if m.group(1) in _KEYWORDS:
            continue
        out.append((m.group(1), m.group(2), re.findall(r"\.\s*([\w$]+)\s*\(", m.group(3))))
    return out


def check_netlist(verilog: str, mac: dict[str, Macro] | None = None) -> None:
    """Every cell in a LEF, every connected pin a pin of its LEF macro; a ValueError listing all that is not."""
    mac = mac if mac is not None else macros()
    bad = []
    for cell, inst, pins in instances(verilog):
        if cell not in mac:
            bad.append(f"{inst}: cell {cell} is in no LEF (kit sg13g2_stdcell.lef, {LEF.name})")
            continue
        for p in pins:
            if p not in mac[cell].pins:
                bad.append(f"{inst}: pin {p} is not a pin of {cell} in the LEF (pins: {', '.join(sorted(mac[cell].pins))})")
    if bad:
        raise ValueError("netlist does not match the LEF:\n  " + "\n  ".join(bad))


def _module(verilog: str, top: str) -> tuple[int, int]:
    m = re.search(rf"^\s*module\s+{re.escape(top)}\b", verilog, re.M)
    if not m:
        raise ValueError(f"netlist has no module {top}")
    e = verilog.find("endmodule", m.end())
    if e < 0:
        raise ValueError(f"module {top} has no endmodule")
    return m.start(), e


def _with_column(verilog: str, top: str, gated: bool, column: dict[int, list[tuple[str, str]]]) -> str:
    """The netlist with supply ports (VDD VSS, VDDV when gated) and the column instances."""
    s, e = _module(verilog, top)
    head = verilog[s:e]
    hm = re.match(r"(\s*module\s+\S+\s*\()(.*?)(\)\s*;)", head, re.S)
    ports = [p.strip() for p in hm.group(2).split(",") if p.strip()]
    sup = [p for p in (["VDD", "VSS"] + (["VDDV"] if gated else [])) if p not in ports]
    decl = f"\n  inout {', '.join(sup)};" if sup else ""
    head = hm.group(1) + ", ".join(ports + sup) + hm.group(3) + decl + head[hm.end():]
    if lines_needed(column) and not re.search(r"\binput\b[^;]*\bSLEEP\b", head):
        raise ValueError(f"gated block {top} has no input SLEEP for the header slices")
    conns = column_connections(column)
    if any(c == "seq" for parts in column.values() for _, c in parts):
        # sequenced: the chain's request WAKE (high = awake) and its last acknowledge READY replace SLEEP
        head = re.sub(r"(\(\s*[^)]*?)\bSLEEP\b(?!_)", r"\1WAKE, READY", head, count=1)
        head = re.sub(r"(\binput\b[^;]*?)\bSLEEP\b(?!_)\s*,?\s*", r"\1", head, count=1)
        head = re.sub(r"(\binput\b[^;]*?)\s*,\s*;", r"\1;", head, count=1)
        head = re.sub(r"(\)\s*;)", r"\1\n  input WAKE;\n  output READY;", head, count=1)
    lines = [f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in conns.get(inst, {}).items())});"
             for r in sorted(column) for inst, cell in column[r]]
    inner = sorted({n for c in conns.values() for n in c.values()} - {"SLEEP", "WAKE", "READY"})
    if inner:
        lines.insert(0, f"  wire {', '.join(inner)};")
    return verilog[:s] + head + ("\n".join(["  // switch column (block/pnr.py)"] + lines) + "\n" if lines else "") \
        + verilog[e:]


def lines_needed(column) -> bool:
    return any(c.startswith("hdr_") for parts in column.values() for _, c in parts)


def column_connections(column: dict[int, list[tuple[str, str]]]) -> dict[str, dict[str, str]]:
    """Instance -> {pin: net} of the column's signal pins. Unsequenced: every slice on SLEEP. Sequenced (seq
    stages in the column): each stage drives the slices of its group (the rows from its row up to the next
    stage's) on SLEEP_G<k>; REQ of stage 0 is WAKE, each ACK the next stage's REQ, the last ACK is READY."""
    stages = [(r, inst) for r in sorted(column) for inst, c in column[r] if c == "seq"]
    conns: dict[str, dict[str, str]] = {}
    if not stages:
        for parts in column.values():
            for inst, c in parts:
                if c.startswith("hdr_"):
                    conns[inst] = {"SLEEP": "SLEEP"}
        return conns
    firsts = [r for r, _ in stages]
    for k, (r, inst) in enumerate(stages):
        conns[inst] = {"REQ": "WAKE" if k == 0 else f"SEQ_ACK{k - 1}", "SLEEP": f"SLEEP_G{k}",
                       "ACK": "READY" if k == len(stages) - 1 else f"SEQ_ACK{k}"}
    for r, parts in column.items():
        k = max(i for i, f in enumerate(firsts) if f <= r) if r >= firsts[0] else 0
        for inst, c in parts:
            if c.startswith("hdr_"):
                conns[inst] = {"SLEEP": f"SLEEP_G{k}"}
    return conns


def sequence_column(col: dict[int, list[tuple[str, str]]], groups: int, slice_cell: str
                    ) -> dict[int, list[tuple[str, str]]]:
    """Split the column into `groups` runs with about equal slice counts, and put a `seq` stage after the slices
    of each run's first row (inside that row's iso_l ... iso_r). lv: runs of rows; hv: runs of row pairs (a pair
    shares its switch well, so both rows go in one group), the stage in the pair's lower row. seq is a
    lone-row cell: in a pair it sits under kit cells of the flipped row above, as beside lv slices, and its well
    tap keeps TGO_b from the hv slice's ThickGateOx (SwitchFrame.after_slice)."""
    rows = sorted(col)
    if "_hv_" in slice_cell:
        units = [rows[i:i + 2] for i in range(0, len(rows), 2)]
        if any(len(u) != 2 or u[1] != u[0] + 1 or u[0] % 2 for u in units):
            raise ValueError(f"hv slices go in row pairs: rows {rows} of the column are not pairs")
        what = "row pairs"
    else:
        units, what = [[r] for r in rows], "rows"
    if not 1 <= groups <= len(units):
        raise ValueError(f"{groups} switch groups in a column of {len(units)} {what}: 1 to {len(units)}")
    count = [sum(1 for r in u for _, c in col[r] if c.startswith("hdr_")) for u in units]
    total = sum(count)
    starts, acc, k = [units[0][0]], 0, 1
    for i, u in enumerate(units[:-1]):
        acc += count[i]
        # a new group starts when this one holds its share, leaving a unit for each group still to come
        if k < groups and (acc >= total * k / groups or len(units) - (i + 1) == groups - k):
            starts.append(units[i + 1][0])
            k += 1
    out = {}
    for r in rows:
        parts = list(col[r])
        if r in starts:
            parts.insert(len(parts) - 1, (f"sw_r{r}_seq", "seq"))     # before iso_r
        out[r] = parts
    return out


# ------------------------------------------------------------------------------------------------ sizing

def plan_column(slice_cell: str, slices: int, rows: int) -> dict[int, list[tuple[str, str]]]:
    """Row -> [(instance, master)] left to right. lv: units are rows; hv: row pairs (both rows alike)."""
    hv = "_hv_" in slice_cell
    units = rows // 2 if hv else rows
    if hv and slices % 2:
        raise ValueError(f"hv slices go in row pairs: {slices} {slice_cell} is odd")
    n = slices // 2 if hv else slices
    per = math.ceil(n / units)
    counts = [per] * (n - units * (per - 1)) + [per - 1] * (units - (n - units * (per - 1))) if n > units \
        else [1] * n + [0] * (units - n)
    col = {}
    for u, k in enumerate(counts):
        for r in ((2 * u, 2 * u + 1) if hv else (u,)):
            if k:
                col[r] = ([(f"sw_r{r}_isol", "iso_l")] + [(f"sw_r{r}_s{j}", slice_cell) for j in range(k)]
                          + [(f"sw_r{r}_isor", "iso_r")])
    return col


def column_width(col: dict[int, list[tuple[str, str]]], mac: dict[str, Macro]) -> float:
    return max((sum(mac[c].width for _, c in parts) for parts in col.values()), default=0.0)


def _snap(x: float, step: float = SITE_W) -> float:
    return math.ceil(round(x / step, 6)) * step


def plan(cells: list[str], mac: dict[str, Macro], gated: bool, slice_cell: str | None, slices: int, groups: int = 0):
    """(rows, core width, column, column width): a near-square core at UTIL outside the column."""
    area = sum(mac[c].width * mac[c].height for c in cells)
    widest = max(mac[c].width for c in cells)
    best = None
    for rows in range(2, 200, 2):
        col = plan_column(slice_cell, slices, rows) if gated else {}
        units = len(col) // 2 if gated and "_hv_" in slice_cell else len(col)      # hv: groups of row pairs
        if groups and units >= groups:
            col = sequence_column(col, groups, slice_cell)
        elif groups:
            continue
        cw = column_width(col, mac)
        if gated and len(col) == 0:
            continue
        rest = max(area / (rows * ROW_H * UTIL), widest + 2 * SITE_W)
        w = _snap(cw + rest + (SITE_W if gated else 0))
        score = abs(w - rows * ROW_H)
        if best is None or score < best[0]:
            best = (score, rows, w, col, cw)
        if rows * ROW_H > w + 4 * ROW_H:
            break
    _, rows, w, col, cw = best
    return rows, w, col, cw


# ------------------------------------------------------------------------------------------------ flow

def _libs() -> list[Path]:
    return [kit_path(*STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"), LIB_DIR / "adept_slice_typ_1p20V_25C.lib"]


def cdl_sources() -> list[Path]:
    return [kit_path(*STDCELL, "cdl", "sg13g2_stdcell.cdl")] + sorted(CDL_DIR.glob("*.cdl"))


def write_lvs_cdl(block_cdl: Path, out: Path) -> Path:
    """The LVS netlist: OpenROAD's block CDL, then the kit's and our subcircuits."""
    parts = [Path(block_cdl).read_text()] + [p.read_text() for p in cdl_sources()]
    out.write_text("\n".join(parts) + "\n")
    return out


def stream(def_file: Path, top: str, out: Path, masters: set[str]) -> Path:
    """DEF -> GDS with klayout.db: the LEF views are replaced by the kit GDS and our built GDS."""
    import klayout.db as db

    from adept_slice.layout.build import build

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/sg13g2.map")
    cfg.lef_files = [str(kit_lef_dir() / "sg13g2_tech.lef"), str(kit_lef_dir() / "sg13g2_stdcell.lef"), str(LEF)]
    cfg.read_lef_with_def = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_file), opt)
    topc = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA"):
            c.clear()
    ly.read(str(kit_path(*STDCELL, "gds", "sg13g2_stdcell.gds")))
    for name in sorted(masters & our_cells()):
        ly.read(str(build(name)[1]))
    out_ly = db.Layout()
    out_ly.dbu = ly.dbu
    out_ly.create_cell(top).copy_tree(topc)
    bad = [c.name for c in out_ly.each_cell() if c.name != top and (c.is_empty() or c.parent_cells() == 0)]
    if bad:
        raise FlowError(f"stream-out of {top}: empty or orphan cells {bad[:10]} (no GDS for them?)")
    out_ly.write(str(out))
    return out


def _def_components(def_file: Path) -> list[tuple[str, str]]:
    text = Path(def_file).read_text()
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", sec.group(1), re.M) if sec else []


def group(master: str) -> str:
    if master.startswith(("hdr_", "iso_")):
        return "switch"
    if master in ("c2ret", "c2rret", "rlat", "ohc", "ohc_iso"):
        return "retention"
    if master.startswith(("sg13g2_fill_", "sg13g2_decap_")) or master in ("fill1", "fill2", "fill4"):
        return "fill"
    return "logic"


def place_and_route(netlist: Path, top: str, out: Path, *, gated: bool, slice_cell: str | None, slices: int,
                    jobs: int = 8, progress=print, groups: int = 0) -> Routed:
    """groups: 0 = the slices on the block's SLEEP; K >= 1 = K switch groups woken one after another by a chain
    of seq stages (ports WAKE, READY instead of SLEEP)."""
    """Netlist -> routed block in `out`: ODB, DEF, Verilog (with fillers), GDS, LVS CDL, log, wall times."""
    t_all = time.time()
    mac = macros()
    if gated:
        if slice_cell is None:
            raise ValueError("a gated block needs a slice cell (hdr_lv_* or hdr_hv_*)")
        if not re.fullmatch(r"hdr_(lv|hv)_x\d+", slice_cell) or slice_cell not in mac:
            raise ValueError(f"slice cell {slice_cell!r} is not a header slice in {LEF.name} "
                             f"({', '.join(sorted(m for m in mac if m.startswith('hdr_')))})")
        if not isinstance(slices, int) or slices < 1:
            raise ValueError(f"a gated block needs at least one header slice, not {slices!r}")
    elif slice_cell is not None:
        raise ValueError(f"an ungated block takes no slice cell (got {slice_cell!r})")
    netlist, out = Path(netlist), Path(out)
    text = netlist.read_text()
    _module(text, top)
    check_netlist(text, mac)
    cells = [c for c, _, _ in instances(text)]
    if gated:
        ret = [c for c in cells if c in our_cells() and "VDD" in mac[c].pins]
        if not ret:
            progress(f"{top}: gated, but no cell with a true-VDD pin besides the switch column")
    if groups and not gated:
        raise ValueError("switch groups need a gated block")
    rows, core_w, col, col_w = plan(cells, mac, gated, slice_cell, slices, groups)
    out.mkdir(parents=True, exist_ok=True)
    nl = out / f"{top}_in.v"
    nl.write_text(_with_column(text, top, gated, col))
    column = {r: [i for i, _ in parts] for r, parts in col.items()}
    tcl_col = " ".join(f"{r} {{{' '.join(v)}}}" for r, v in sorted(column.items()))
    env = dict(os.environ, DESIGN=top, NETLIST=str(nl), OUT=str(out), GATED="1" if gated else "0",
               ROWS=str(rows), CORE_W=f"{core_w:.2f}", COLUMN=tcl_col, COLUMN_W=f"{col_w:.2f}",
               KIT_LEF_DIR=str(kit_lef_dir()), OURS_LEF=str(LEF), LIBS=" ".join(map(str, _libs())),
               CDLS=" ".join(map(str, cdl_sources())), THREADS=str(max(1, jobs)),
               FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               MARGIN=f"{MARGIN_X:.2f}", MARGIN_Y=f"{MARGIN_Y:.2f}")
    log = out / "pnr.log"
    progress(f"{top}: P&R, {rows} rows, core {core_w:.2f} x {rows * ROW_H:.2f} um"
             + (f", column {col_w:.2f} um ({slices} x {slice_cell} in {len(col)} rows)" if gated else ""))
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TCL)], env=env, cwd=out,
                           stdout=f, stderr=subprocess.STDOUT, text=True)
    t_pnr = time.time() - t0
    logtext = log.read_text(errors="replace")
    errs = [l for l in logtext.splitlines() if l.startswith(("[ERROR", "FLOW ERROR", "Error:")) or "FLOW ERROR" in l]
    done = re.search(r"FLOW DONE drvs=(\d+)", logtext)
    if p.returncode != 0 or not done:
        raise FlowError(f"OpenROAD flow for {top} failed (exit {p.returncode}): "
                        + ("; ".join(errs[:3]) or "no FLOW DONE line") + f"; see {log}")
    times = {m.group(1): float(m.group(2)) for m in re.finditer(r"^TIME (\S+)\s+([\d.]+) s", logtext, re.M)}
    times["pnr"] = t_pnr
    paths = {k: out / f"{top}{s}" for k, s in (("odb", ".odb"), ("def", ".def"), ("v", ".v"), ("cdl", ".cdl"))}
    comps = _def_components(paths["def"])
    masters = {m for _, m in comps}
    t0 = time.time()
    gds = stream(paths["def"], top, out / f"{top}.gds", masters)
    times["stream"] = time.time() - t0
    t0 = time.time()
    cdl = write_lvs_cdl(paths["cdl"], out / f"{top}_lvs.cdl")
    times["cdl"] = time.time() - t0
    area: dict[str, float] = {"switch": 0.0, "retention": 0.0, "logic": 0.0, "fill": 0.0}
    for _, m in comps:
        area[group(m)] += mac[m].width * mac[m].height
    times["total"] = time.time() - t_all
    r = Routed(top, out, paths["odb"], paths["def"], paths["v"], gds, cdl, int(done.group(1)),
               core_w * rows * ROW_H, {k: round(v, 4) for k, v in area.items()}, times, log,
               gated, slice_cell, slices if gated else 0, rows, core_w, column)
    save(r)
    progress(f"{top}: routed, {r.drvs} DRVs, {times['pnr']:.1f} s P&R, {times['stream']:.1f} s stream")
    return r


def save(r: Routed) -> Path:
    """out/routed.json: the Routed record, so that later steps can pick a routed block up by its directory."""
    d = {k: (str(v) if isinstance(v, Path) else v) for k, v in dataclasses.asdict(r).items()}
    f = r.out / "routed.json"
    f.write_text(json.dumps(d, indent=1))
    return f


def load(path: Path) -> Routed:
    """The Routed record of a block routed into `path` (or into `path`/pnr)."""
    path = Path(path)
    for f in (path / "routed.json", path / "pnr" / "routed.json"):
        if f.is_file():
            d = json.loads(f.read_text())
            paths = {fl.name for fl in dataclasses.fields(Routed) if "Path" in str(fl.type)}
            d = {k: (Path(v) if k in paths else v) for k, v in d.items()}
            d["column"] = {int(k): v for k, v in d.get("column", {}).items()}
            return Routed(**d)
    raise FileNotFoundError(f"no routed block (routed.json) in {path} or {path / 'pnr'}")
