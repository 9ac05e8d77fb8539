"""Density after fill: the routed block filled the way the kit and its flow fill, then the kit DRC's
density deck (rule_decks/density.drc, run_drc.py --density_only) on the filled GDS, and the full DRC (every other
table, as at sign-off) on the filled GDS to show that fill breaks nothing.

Fill, per layer group, with what the kit and ORFS ship (nothing here draws a fill shape of its own):
- Metal1..Metal5, TopMetal1/2: OpenROAD `density_fill -rules $FLOW_HOME/platforms/ihp-sg13g2/fill.json` on the
  routed ODB, as ORFS' scripts/density_fill.tcl does (ORFS leaves it off by default: USE_FILL=0); the FILLS of the
  written DEF go to the layer/datatype fill.json names (x/22, the same as the platform's sg13g2.map FILL rows).
  metal="kit" uses the kit's KLayout metal fillers instead (macros sg13g2_filler_Metal.lym, _TopMetal.lym).
- Activ and GatPoly: the kit's KLayout filler (libs.tech/klayout/tech/scripts/filler.py running
  macros/sg13g2_filler_ActGatP.lym), unmodified. ORFS has no front-end fill.
The kit fillers fill the holes of an EdgeSeal (39/0) ring, i.e. the inside of a chip's seal ring; a block has
none, so a temporary 39/0 ring is drawn just outside the block's extent for the filler run and removed from the
result: the fill region is then exactly the block's extent.

The unfilled GDS is left as it is (LVS and extraction use it); the filled one is `out/<top>_filled.gds`.

The deck's figures: global rules (AFil.g/g1, GFil.g, Mn.j/k, TMn.c/d, LBE.i) compare layer area over chip area
(prBoundary 189/0, else EdgeSeal 39/4, else the layout extent); the deck logs every layer's density and writes a
marker only on a violation. Windowed rules (AFil.g2/g3, MnFil.h/k) use 800 x 800 µm windows (AFil_g_w, MFil_h_w)
and drop every window not inside the chip: on a block smaller than the window they cannot fire, and are reported
"not evaluable" with the block-wide density beside them. Slt.i (slits in metal plates over 35 µm) counts markers.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass, field
from pathlib import Path

from adept_slice.layout.build import digest
from adept_slice.layout.rules import RULE_JSON, kit_path
from adept_slice.verify.kit import (DRC_SCRIPT, KIT_PYTHON, DrcItem, DrcResult, RunLock, kit_env, run_drc,
                                    run_kit_script)

SCHEMA = 1
FILLER_SCRIPT = ("libs.tech", "klayout", "tech", "scripts", "filler.py")
DENSITY_DECK = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "density.drc")
DEFAULT_JSON = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
MACROS = ("libs.tech", "klayout", "tech", "macros")
EDGESEAL = (39, 0)        # the kit fillers fill EdgeSeal.holes
RING_UM = 5.0             # width of the temporary seal ring around the block

# layer name in the deck's density report -> (gds layer, datatype) of its drawing shapes
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "LBE": (157, 0)}


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def fill_json() -> Path:
    return flow_home() / "platforms" / "ihp-sg13g2" / "fill.json"


def kit_rule_values() -> dict[str, float]:
    """The rule values the density deck uses: the kit default table overridden by sg13g2_tech_mod.json."""
    vals = json.loads(kit_path(*DEFAULT_JSON).read_text())["drc_rules"]
    mod = kit_path(*RULE_JSON)
    if mod.is_file():
        vals = {**vals, **json.loads(mod.read_text()).get("drc_rules", {})}
    return vals


def density_rules() -> list[dict]:
    """Every rule density.drc checks: name, kind (global | window | slit), layer, bound (min | max), limit
    (fraction), window (µm) — values read from the kit's tables by the keys the deck reads."""
    v = kit_rule_values()
    out = []

    def g(name, layer, key, bound):
        out.append(dict(rule=name, kind="global", layer=layer, bound=bound, limit=float(v[key]), window=None))

    def w(name, layer, key, bound, wkey):
        out.append(dict(rule=name, kind="window", layer=layer, bound=bound, limit=float(v[key]),
                        window=float(v[wkey])))

    g("AFil.g", "Activ", "AFil_g", "min")
    g("AFil.g1", "Activ", "AFil_g1", "max")
    w("AFil.g2", "Activ", "AFil_g2", "min", "AFil_g_w")
    w("AFil.g3", "Activ", "AFil_g3", "max", "AFil_g_w")
    g("GFil.g", "GatPoly", "GFil_g", "min")
    g("M1.j", "Metal1", "M1_j", "min")
    g("M1.k", "Metal1", "M1_k", "max")
    for n in range(2, 6):
        g(f"M{n}.j", f"Metal{n}", "Mn_j", "min")
        g(f"M{n}.k", f"Metal{n}", "Mn_k", "max")
    for n in range(1, 6):
        w(f"M{n}Fil.h", f"Metal{n}", "MFil_h", "min", "MFil_h_w")
        w(f"M{n}Fil.k", f"Metal{n}", "MFil_k", "max", "MFil_h_w")
    for n in (1, 2):
        g(f"TM{n}.c", f"TopMetal{n}", f"TM{n}_c", "min")
        g(f"TM{n}.d", f"TopMetal{n}", f"TM{n}_d", "max")
    g("LBE.i", "LBE", "LBE_i", "max")
    for ab, layer in (("M1", "Metal1"), ("M2", "Metal2"), ("M3", "Metal3"), ("M4", "Metal4"), ("M5", "Metal5"),
                      ("TM1", "TopMetal1"), ("TM2", "TopMetal2")):
        out.append(dict(rule=f"Slt.i_{ab}", kind="slit", layer=layer, bound="min", limit=float(v["Slt_i"]),
                        window=float(v["Slt_i_w"])))
    return out


@dataclass
class DensityRule:
    rule: str
    kind: str                 # global | window | slit
    layer: str
    bound: str                # min | max
    limit: float              # fraction (0.35 = 35 %)
    status: str               # pass | FAIL | not evaluable
    measured: float | None    # fraction: the deck's figure (global: its density report; window: worst window)
    before: float | None = None    # the same layer's global density before fill
    markers: int = 0
    note: str = ""
    window: float | None = None    # µm: the density window (window rules) or the plate size (slit rules)


@dataclass
class DensityResult:
    top: str
    gds: str                  # the filled GDS
    unfilled: str
    metal_fill: str           # openroad | kit
    chip_area_um2: float
    block_um: tuple[float, float]
    rules: list[DensityRule]
    fills: dict[str, int]     # fill shapes added per layer ("8/22": n)
    drc: DrcResult            # every other table on the filled GDS
    times: dict[str, float] = field(default_factory=dict)
    run_dir: str = ""

    @property
    def drc_ok(self) -> bool:
        return self.drc.ok

    @property
    def density_ok(self) -> bool:
        """Every rule the deck can evaluate on this block passes."""
        return all(r.status != "FAIL" for r in self.rules)

    @property
    def failed(self) -> list[str]:
        return [r.rule for r in self.rules if r.status == "FAIL"]

    @property
    def not_evaluable(self) -> list[str]:
        return [r.rule for r in self.rules if r.status == "not evaluable"]


class DensityError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------------- fill

def _layer_map() -> dict[str, tuple[int, int]]:
    """fill.json: layer name -> (layer, fill datatype), as density_fill writes them."""
    cfg = json.loads(fill_json().read_text())["layers"]
    return {name: (int(d["layer"]), int(d["non-opc"]["datatype"])) for name, d in cfg.items()}


def openroad_fill(odb: Path, work: Path) -> tuple[Path, str]:
    """OpenROAD density_fill on a copy of the routed ODB (as ORFS density_fill.tcl); returns the DEF with FILLS."""
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "fill.tcl"
    tcl.write_text(f"read_db {{{Path(odb).resolve()}}}\n"
                   f"density_fill -rules {{{fill_json()}}}\n"
                   f"write_def {{{(work / 'filled.def').resolve()}}}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work,
                       capture_output=True, text=True, timeout=1800)
    log = p.stdout + p.stderr
    (work / "fill.log").write_text(log)
    if p.returncode != 0 or not (work / "filled.def").is_file() or re.search(r"^\[ERROR", log, re.M):
        raise DensityError(f"OpenROAD density_fill failed (exit {p.returncode}); see {work / 'fill.log'}")
    return work / "filled.def", log


def def_fills(def_file: Path) -> list[tuple[str, list[tuple[int, int]]]]:
    """The FILLS section of a DEF: (layer name, polygon points in DEF units)."""
    text = Path(def_file).read_text()
    sec = re.search(r"^FILLS \d+ ;(.*?)^END FILLS", text, re.S | re.M)
    if not sec:
        return []
    out = []
    for stmt in sec.group(1).split(";"):
        stmt = stmt.strip()
        if not stmt:
            continue
        m = re.match(r"-\s+LAYER\s+(\S+)(?:\s+\+\s+\w+)*\s+(RECT|POLYGON)\s+(.*)$", stmt, re.S)
        if not m:
            raise DensityError(f"FILLS statement not understood in {def_file}: {stmt[:80]!r}")
        pts = [(int(x), int(y)) for x, y in re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", m.group(3))]
        if m.group(2) == "RECT":
            (x0, y0), (x1, y1) = pts
            pts = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
        out.append((m.group(1), pts))
    return out


def _def_units(def_file: Path) -> int:
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+)", Path(def_file).read_text(), re.M)
    return int(m.group(1)) if m else 1000


def _prepare(gds: Path, top: str, def_file: Path | None, out_gds: Path) -> tuple[bool, dict[str, int]]:
    """Copy of the block with the OpenROAD fills (if any) and a temporary EdgeSeal ring around its extent.
    Returns (ring added, fill shapes added per layer)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise DensityError(f"no cell {top} in {gds}")
    added: dict[str, int] = {}
    if def_file is not None:
        lmap = _layer_map()
        f = 1.0 / (_def_units(def_file) * ly.dbu)
        for lname, pts in def_fills(def_file):
            if lname not in lmap:
                raise DensityError(f"fill on layer {lname} which {fill_json()} does not map")
            l, dt = lmap[lname]
            cell.shapes(ly.layer(l, dt)).insert(db.Polygon([db.Point(round(x * f), round(y * f)) for x, y in pts]))
            added[f"{l}/{dt}"] = added.get(f"{l}/{dt}", 0) + 1
    seal = db.Region(cell.begin_shapes_rec(ly.layer(*EDGESEAL)))
    ring = seal.is_empty()
    if ring:
        bb = cell.bbox()
        wd = round(RING_UM / ly.dbu)
        cell.shapes(ly.layer(*EDGESEAL)).insert(db.Region(bb.enlarged(wd, wd)) - db.Region(bb))
    ly.write(str(out_gds))
    return ring, added


def kit_fill(src: Path, dst: Path, work: Path, metal: bool) -> str:
    """The kit's filler.py (KLayout batch): Activ/GatPoly always, Metal and TopMetal when metal is true."""
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(kit_path(*FILLER_SCRIPT)), "-rd", f"output_file={dst}"]
    if not metal:
        cmd += ["-rd", "no_metal", "-rd", "no_topmetal"]
    p = subprocess.run(cmd + [str(src)], env=kit_env(), cwd=work, capture_output=True, text=True, timeout=3600)
    log = p.stdout + p.stderr
    (work / "kit_fill.log").write_text(log)
    if p.returncode != 0 or not dst.is_file():
        raise DensityError(f"kit filler.py failed (exit {p.returncode}); see {work / 'kit_fill.log'}")
    return log


def _finish(src: Path, top: str, dst: Path, ring: bool, unfilled: Path) -> dict[str, int]:
    """Remove the temporary ring; count the fill shapes per x/22 layer against the unfilled GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    if ring:
        li = ly.find_layer(*EDGESEAL)
        if li is not None:
            for c in ly.each_cell():
                c.shapes(li).clear()
    ly.write(str(dst))
    before = db.Layout()
    before.read(str(unfilled))

    def count(layout, cname):
        out = {}
        c = layout.cell(cname)
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            if info.datatype == 22:
                n = db.Region(c.begin_shapes_rec(li)).count()
                if n:
                    out[f"{info.layer}/{info.datatype}"] = n
        return out
    a, b = count(ly, top), count(before, top)
    return {k: n - b.get(k, 0) for k, n in sorted(a.items()) if n - b.get(k, 0)}


# ------------------------------------------------------------------------------------------ density deck

def run_density(gds: Path, top: str, run_dir: Path, jobs: int = 2) -> tuple[dict, dict[str, list[dict]], str]:
    """Kit run_drc.py --density_only. Returns (report: chip area and per-layer density from the deck's log,
    markers per rule: the text values of each lyrdb item, the log)."""
    cmd = [KIT_PYTHON, str(kit_path(*DRC_SCRIPT)), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--density_only", f"--density_thr={max(1, jobs)}"]
    code, log = run_kit_script(cmd, run_dir, f"density DRC of {top}")
    dbs = list(run_dir.glob("*density*.lyrdb"))
    if not dbs:
        raise DensityError(f"density DRC produced no results database (exit {code}); see {run_dir}/run.log")
    markers: dict[str, list[dict]] = {}
    for dbf in dbs:
        for it in ET.parse(dbf).getroot().iter("item"):
            cat = (it.findtext("category") or "").strip().strip("'")
            info = {}
            for v in it.iter("value"):
                m = re.match(r"\s*text:\s*'?(\w+)\s*:\s*(-?[\d.]+)", v.text or "")
                if m:
                    info[m.group(1)] = float(m.group(2))
            markers.setdefault(cat, []).append(info)
    report = {"layers": {}}
    m = re.search(r"Total Area\s*=\s*([\d.]+)", log)
    if not m:
        raise DensityError(f"no density report (Total Area) in the density DRC log; see {run_dir}/run.log")
    report["chip_area_um2"] = float(m.group(1))
    for name, pct in re.findall(r"(\w+)\s+Density %\s*=\s*([\d.]+)%", log):
        report["layers"][name] = float(pct) / 100.0
    missing = set(LAYERS) - set(report["layers"])
    if missing:
        raise DensityError(f"the density report lacks {sorted(missing)}; see {run_dir}/run.log")
    if (code == 0) != (not markers):
        raise DensityError(f"density DRC exit {code} disagrees with {sum(map(len, markers.values()))} "
                           f"markers; see {run_dir}/run.log")
    return report, markers, log


def _judge(report: dict, markers: dict[str, list[dict]], before: dict, block_um: tuple[float, float]
           ) -> list[DensityRule]:
    known = {r["rule"] for r in density_rules()}
    unknown = sorted(set(markers) - known)
    if unknown:
        raise DensityError(f"density deck reported rules this module does not know: {unknown}")
    rules = []
    for r in density_rules():
        got = markers.get(r["rule"], [])
        glob = report["layers"].get(r["layer"])
        pre = before["layers"].get(r["layer"])
        note = ""
        if r["kind"] == "global":
            measured = glob       # the deck's density report (0.01 %); a marker repeats it to 0.001 %
            status = "FAIL" if got else "pass"
            if got and r["bound"] == "min":
                note = f"fill raised it from {pre:.2%}" if pre is not None and measured > pre + 1e-6 else \
                    "fill added nothing on this layer"
        elif r["kind"] == "window":
            if got:
                ratios = [g["ratio_percent"] / 100 for g in got if "ratio_percent" in g]
                measured = (min if r["bound"] == "min" else max)(ratios) if ratios else None
                status = "FAIL"
            elif block_um[0] < r["window"] or block_um[1] < r["window"]:
                measured, status = glob, "not evaluable"
                note = (f"{r['window']:.0f} µm window larger than the {block_um[0]:.1f} x {block_um[1]:.1f} µm "
                        f"block: the deck drops windows outside the chip; figure is the block-wide density")
            else:
                measured, status = None, "pass"
        else:     # slit: markers are plates over the size without enough slit
            measured, status = None, ("FAIL" if got else "pass")
            note = f"{len(got)} plate(s) wider than {r['window']:.0f} µm lack slits" if got else \
                f"no plate over {r['window']:.0f} µm lacks slits"
        rules.append(DensityRule(r["rule"], r["kind"], r["layer"], r["bound"], r["limit"], status, measured,
                                 pre, len(got), note, r["window"]))
    return rules


# --------------------------------------------------------------------------------------------- the call

def fill_and_check(gds: Path, top: str, odb: Path | None, out: Path, jobs: int = 2, metal: str | None = None,
                   use_cache: bool = True) -> DensityResult:
    """Fill the routed block (kit/ORFS fill, see the module text), run the kit density deck on the filled GDS
    and the full DRC (every other table) on it. out: a directory of its own; the filled GDS is
    out/<top>_filled.gds. metal: "openroad" (default when odb is given) or "kit" (default without odb)."""
    gds, out = Path(gds), Path(out)
    metal = metal or ("openroad" if odb is not None else "kit")
    if metal not in ("openroad", "kit"):
        raise ValueError(f"metal fill is 'openroad' or 'kit', not {metal!r}")
    if metal == "openroad" and odb is None:
        raise ValueError("OpenROAD metal fill needs the routed ODB")
    if not gds.is_file():
        raise FileNotFoundError(gds)
    with RunLock(out):
        return _fill_and_check(gds, top, Path(odb) if odb else None, out, jobs, metal, use_cache)


def _key(gds: Path, odb: Path | None, metal: str) -> str:
    kit = [kit_path(*FILLER_SCRIPT), kit_path(*DENSITY_DECK), kit_path(*DRC_SCRIPT),
           *sorted(kit_path(*MACROS).glob("sg13g2_filler_*.lym"))]
    extra = "|".join([f"density{SCHEMA}", metal, *(f"{p.name}:{p.stat().st_mtime}" for p in kit),
                      fill_json().read_text(), Path(__file__).read_text()])
    return digest(gds, *([odb] if odb and metal == "openroad" else []), extra=extra)


def _fill_and_check(gds, top, odb, out, jobs, metal, use_cache) -> DensityResult:
    key = _key(gds, odb, metal)
    cache = out / "result.json"
    if use_cache and cache.is_file():
        d = json.loads(cache.read_text())
        if d.get("key") == key and Path(d["value"]["gds"]).is_file():
            return _from_dict(d["value"])
    if out.exists():
        shutil.rmtree(out)
    work = out / "work"
    work.mkdir(parents=True)
    times = {}
    t_all = time.time()
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    bb = ly.cell(top).dbbox()
    block_um = (round(bb.width(), 3), round(bb.height(), 3))

    def_file = None
    if metal == "openroad":
        t0 = time.time()
        def_file, _ = openroad_fill(odb, work / "openroad")
        times["openroad_fill"] = time.time() - t0
    t0 = time.time()
    ringed = work / f"{top}_ringed.gds"
    ring, _ = _prepare(gds, top, def_file, ringed)
    raw = work / f"{top}_kitfill.gds"
    kit_fill(ringed, raw, work, metal=(metal == "kit"))
    filled = out / f"{top}_filled.gds"
    fills = _finish(raw, top, filled, ring, gds)
    times["kit_fill"] = time.time() - t0

    t0 = time.time()
    before, _, _ = run_density(gds, top, out / "density_unfilled", jobs)
    report, markers, _ = run_density(filled, top, out / "density", jobs)
    times["density_drc"] = time.time() - t0
    t0 = time.time()
    drc = run_drc(filled, top, out / "drc", use_cache=False, args=(f"--mp={max(1, jobs)}",))
    times["drc"] = time.time() - t0
    times["total"] = time.time() - t_all
    res = DensityResult(top, str(filled), str(gds), metal, report["chip_area_um2"], block_um,
                        _judge(report, markers, before, block_um), fills, drc,
                        {k: round(v, 1) for k, v in times.items()}, str(out))
    cache.write_text(json.dumps({"key": key, "value": _to_dict(res)}))
    return res


def _to_dict(r: DensityResult) -> dict:
    d = asdict(r)
    d["drc"]["items"] = d["drc"]["items"][:200]
    return d


def _from_dict(d: dict) -> DensityResult:
    d = dict(d)
    drc = d.pop("drc")
    drc = DrcResult(drc["ok"], drc["counts"], [DrcItem(**i) for i in drc["items"]], drc["run_dir"])
    rules = [DensityRule(**r) for r in d.pop("rules")]
    d["block_um"] = tuple(d["block_um"])
    return DensityResult(rules=rules, drc=drc, **d)


# ------------------------------------------------------------------------------------------------ report

def _pct(x: float | None) -> str:
    return "—" if x is None else f"{100 * x:.2f} %"


def density_table(results) -> str:
    """Markdown section: one column per filled block (results: {name: DensityResult} or a list of them), a row
    per density rule with the deck's figure and verdict, the fill and the non-density DRC of the filled GDS."""
    items = list(results.items()) if isinstance(results, dict) else [(r.top, r) for r in results]
    if not items:
        return "## Density after fill\n\nNo block was filled.\n"
    names = [n for n, _ in items]
    lines = ["## Density after fill", "",
             "Kit DRC density deck (`run_drc.py --density_only`) on the filled block; metal fill "
             + ", ".join(sorted({f"`{r.metal_fill}`" for _, r in items}))
             + " (openroad: `density_fill` with the ORFS platform's fill.json; kit: the kit's KLayout metal "
               "fillers), Activ/GatPoly fill by the kit's `filler.py`. Figures are the deck's: global density "
               "over the block's extent, or the worst marked window; before fill in brackets.", "",
             "| rule | limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    first = items[0][1]
    for i, rule in enumerate(first.rules):
        cells = []
        for _, r in items:
            x = r.rules[i]
            if x.kind == "slit":
                cells.append(f"{x.status} ({x.markers} markers)")
                continue
            fig = _pct(x.measured)
            if x.before is not None and x.kind == "global":
                fig += f" ({_pct(x.before)})"
            verdict = {"pass": "pass", "FAIL": "**FAIL**", "not evaluable": "n/e"}[x.status]
            cells.append(f"{fig} {verdict}")
        lim = ("≥ " if rule.bound == "min" else "≤ ") + f"{100 * rule.limit:g} %"
        if rule.kind == "window":
            lim += f" per {rule.window:g} µm"
        elif rule.kind == "slit":
            lim = f"slit ≥ {100 * rule.limit:g} % over {rule.window:g} µm"
        lines.append(f"| {rule.rule} | {lim} | " + " | ".join(cells) + " |")
    lines += ["",
              "| block | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
              "| extent (µm) | " + " | ".join(f"{r.block_um[0]:g} × {r.block_um[1]:g}" for _, r in items) + " |",
              "| fill shapes | " + " | ".join(", ".join(f"{k}: {n}" for k, n in r.fills.items()) or "none"
                                               for _, r in items) + " |",
              "| DRC, all other tables, filled | " + " | ".join(
                  "clean" if r.drc.ok else "**" + ", ".join(f"{k}: {n}" for k, n in sorted(r.drc.counts.items()))
                  + "**" for _, r in items) + " |",
              "| density rules failing | " + " | ".join(", ".join(r.failed) or "none" for _, r in items) + " |",
              "| wall time (s) | " + " | ".join(f"{r.times.get('total', 0):.0f}" for _, r in items) + " |", ""]
    ne = sorted({x for _, r in items for x in r.not_evaluable})
    if ne:
        w = sorted({x.window for _, r in items for x in r.rules if x.status == "not evaluable"})
        lines.append(f"Not evaluable on a block this small ({', '.join(f'{v:g} µm' for v in w)} windows): "
                     f"{', '.join(ne)}. The global rules (AFil.g, GFil.g, Mn.j, TMn.c …) are die-level: a block "
                     "that misses them here needs the chip around it (or fill outside it) to meet them.")
        lines.append("")
    return "\n".join(lines)
