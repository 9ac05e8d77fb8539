"""Per-cell checks: DRC, LVS (in context for cells without devices), abutment with kit cells."""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from adept_slice.layout import cells
from adept_slice.layout import wellcheck
from adept_slice.layout.build import build, cell_dir, write_gds
from adept_slice.layout.rules import rules
from adept_slice.paths import BUILD
from adept_slice.layout.compose import Composer
from adept_slice.verify.cdl import PININFO, Subckt, device_nets, flatten, ours
from adept_slice.verify.kit import DrcResult, kit_core_cells, kit_sizes, run_drc, run_lvs


@dataclass
class Check:
    ok: bool
    detail: str
    run_dir: str = ""


def drc_summary(r: DrcResult) -> str:
    return "clean" if r.ok else ", ".join(f"{k}×{v}" for k, v in sorted(r.counts.items()))


def drc(name: str) -> Check:
    _, gds = build(name)
    r = run_drc(gds, name, cell_dir(name) / "drc")
    return Check(r.ok, drc_summary(r), r.run_dir)


def cdl_devices(text: str) -> list[str]:
    return [l for l in text.splitlines() if re.match(r"^\s*[MXmx]\w*\s", l)]


# Context cells for rails no device of the checked cell touches, per kind of row (top rail, bottom rail): the
# first that has devices on the rail, and no substrate tap on a virtual ground (a P+ tap on VSSV would join it
# to VSS through the substrate, README "Footers and the substrate")
CONTEXT = {("VDDV", "VSS"): ("tielo",),               # header-gated rows, and plain logic
           ("VDD", "VSSV"): ("ohc_f", "ftr_lv_x1")}    # footer-gated rows: ohc_f has VDD devices, a footer VSSV


def rail_nets(d) -> dict[str, int]:
    """{net: y} of the cell's Metal1 rails, from its pins: a Metal1 pin across the whole width centred on the
    bottom (y = 0) or top edge (y = height)."""
    out = {}
    for net, shapes in d.pins.items():
        for metal, b in shapes:
            if metal == "Metal1" and b.x0 <= 0 and b.x1 >= d.width and b.cy in (0, d.height):
                out[net] = b.cy
    return out


def row_kind(d) -> tuple[str, str]:
    """(top rail, bottom rail) of a drawn cell."""
    r = rail_nets(d)
    top = [n for n, y in r.items() if y == d.height]
    bot = [n for n, y in r.items() if y == 0]
    if len(top) != 1 or len(bot) != 1:
        raise ValueError(f"{d.name}: rails {r} are not one net on each edge")
    return top[0], bot[0]


def unlinked_rails(name: str, d=None, sc: Subckt | None = None) -> list[str]:
    """Rail pins of the cell that no device of its CDL touches: single-cell LVS never compares them (a cut
    rail leaves the netlist unchanged), so they are compared in a context where the rail links two devices.
    Device-free cells have all their rails so (fill, tap, isolators); ohc has VDDV, header slices VSS, footer
    slices VDD, ohc_f VSSV. d: the cell's drawing, if the caller has it; sc: its schematic, if not the
    committed one."""
    sc = sc or ours(name)
    used = device_nets(sc)
    return [p for p in rail_nets(d or cells.get(name).build()) if p in sc.ports and p not in used]


def context_cell(d, rails: list[str]) -> str:
    """The context cell (CONTEXT) for the row of drawing d whose devices touch every one of `rails`."""
    kind = row_kind(d)
    for c in CONTEXT.get(kind, ()):
        if set(rails) <= device_nets(ours(c)):
            return c
    raise ValueError(f"{d.name}: no context cell for rails {'/'.join(rails)} in a {'/'.join(kind)} row")


def rail_open(d, net: str) -> bool:
    """True when the cell's Metal1 rail `net` does not run unbroken across the cell width. Neither the kit LVS
    nor a context sees every open: it joins P+ taps through the substrate (an open VSS rail in a cell without
    NMOS matches) and N+ taps through their well (a footer's VDD rail cut with its tap matches, the row's well
    joining the halves); this geometric check sees each."""
    from adept_slice.layout.rules import frame, layer
    lay, dt = layer("Metal1")
    y = rail_nets(d)[net]
    h = frame().rail_width // 2
    band = gdstk.rectangle((0, (y - h) / 1000), (d.width / 1000, (y + h) / 1000))
    metal = [p for p in d.cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    missing = gdstk.boolean(band, metal, "not")
    return any(p.area() > 1e-9 for p in missing)


PININFO_DIRECTION = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}   # CellSpec pin direction -> *.PININFO letter


def pin_order(name: str) -> list[str]:
    """The cell's pin order: CellSpec.pins, defined once; the LEF writes its PINs and the Verilog models their
    ports (the signal pins) in this order."""
    return [p.name for p in cells.get(name).pins]


def port_order(name: str, cdl: Path | None = None) -> Check:
    """The schematic's .SUBCKT line and its *.PININFO line against the cell's pin order (pin_order), and the
    *.PININFO directions against the pins' directions. The .SUBCKT order binds a positional instance
    (`X1 n1 n2 z vddv vss acel`) to the pins, and the kit LVS matches a top circuit's pins by name, so it
    cannot see two ports exchanged: this check does. cdl: the schematic to check (default: cdl/CELL.cdl).
    A schematic that cannot be read or parsed fails."""
    path = Path(cdl) if cdl is not None else cells.get(name).cdl
    try:
        sc = ours(name, path)
    except (OSError, ValueError) as e:
        return Check(False, f"port order of {name} not checked: {e}")
    bad = port_problems(name, sc)
    return Check(not bad, "; ".join(bad) or f"port order {' '.join(pin_order(name))}")


def port_problems(name: str, sc: Subckt) -> list[str]:
    """What port_order finds wrong in the subcircuit sc of cell `name` (nothing: an empty list)."""
    want = pin_order(name)
    bad = []
    if sc.ports != want:
        bad.append(f".SUBCKT {name} port order {' '.join(sc.ports)} is not {name}'s pin order {' '.join(want)} "
                   f"(the cell's pins, as the LEF and Verilog views list them)")
    if sc.pininfo is None:
        bad.append(f"no {PININFO} line in .SUBCKT {name}")
    else:
        got = [n for n, _ in sc.pininfo]
        if got != want:
            bad.append(f"{PININFO} of {name} order {' '.join(got)} is not {name}'s pin order {' '.join(want)}")
        dirs = dict(sc.pininfo)
        wrong = [f"{p.name}:{dirs[p.name]} (pin {p.direction})" for p in cells.get(name).pins
                 if p.name in dirs and dirs[p.name] != PININFO_DIRECTION[p.direction]]
        if wrong:
            bad.append(f"{PININFO} of {name} directions {', '.join(wrong)}")
    return bad


def lvs(name: str, d=None, out: Path | None = None, cdl: Path | None = None) -> Check:
    """The schematic's port order (port_order), kit LVS of the cell against it, rails no device touches in a
    context (lvs_context), and every rail unbroken (rail_open). d: a drawing of the cell to check instead of the
    built one (a planted fault), written and run under `out`. cdl: the schematic to check instead of
    cdl/CELL.cdl (a copy); its runs go under `out`, by default into the folder <stem>_lvs beside it."""
    spec = cells.get(name)
    cdl = Path(cdl) if cdl is not None else spec.cdl
    if not cdl.is_file():
        return Check(False, f"no hand-written CDL at {cdl}")
    try:
        sc = ours(name, cdl)
    except (OSError, ValueError) as e:
        return Check(False, f"schematic of {name} not read: {e}")
    own = cdl.resolve() == spec.cdl.resolve()
    if d is None:
        d, gds = build(name)
        out = Path(out) if out is not None else cell_dir(name) if own else cdl.parent / f"{cdl.stem}_lvs"
    else:
        out = Path(out)
        gds = write_gds(out / f"{name}.gds", d.cell)
    unlinked = unlinked_rails(name, d, sc)
    details = port_problems(name, sc)           # the kit LVS matches pins by name: the order is checked here
    ok, run_dir = not details, ""
    if cdl_devices(cdl.read_text()):
        r = run_lvs(gds, cdl, name, out / "lvs")
        ok &= r.ok
        run_dir = r.run_dir
        details.append(r.detail)
    # KLayout extracts no circuit from a layout without devices (the kit's sg13g2_fill_1 fails alone the
    # same way), and a rail no device touches is never compared; such rails are checked with the cell as the
    # only link between two device cells whose labels are removed: a short in them changes the netlist, and an
    # open does where no tap under the rail joins the halves through the substrate or a well.
    if unlinked:
        ctx = context_cell(d, unlinked)
        gds_ctx, cdl_ctx, top = lvs_context(name, d, out, ctx, sc)
        r = run_lvs(gds_ctx, cdl_ctx, top, out / "lvs_ctx")
        ok &= r.ok
        run_dir = run_dir or r.run_dir
        row = f"{ctx}|iso_l|{name}|iso_r|{ctx}" if spec.isolated else f"{ctx}|{name}|{ctx}"
        details.append(f"{'/'.join(unlinked)} in context ({row}): {r.detail}")
    opens = [n for n in rail_nets(d) if rail_open(d, n)]
    if opens:
        ok = False
        details.append(f"rail {'/'.join(opens)} open across the cell")
    return Check(ok, "; ".join(details), run_dir)


def _unlabelled_copy(cell: gdstk.Cell, new: str) -> gdstk.Cell:
    c = gdstk.Cell(new)
    for p in cell.polygons:
        c.add(p.copy())
    return c


def lvs_context(name: str, d, out: Path | None = None, ctx: str | None = None,
                sc: Subckt | None = None) -> tuple[Path, Path, str]:
    """The drawing d of cell `name` between two label-free context cells `ctx` (default: the context for the
    cell's unlinked rails) sharing its rails (a cell that needs a switch block gets its isolators in between,
    as placed); the schematic is the cell's own CDL (or sc, a schematic read from another file) with the
    context cells' devices on the same supply nets (their signal nets their own)."""
    sc = sc or ours(name)
    ctx = ctx or context_cell(d, unlinked_rails(name, d, sc))
    nb = cells.get(ctx).build()
    if row_kind(nb) != row_kind(d):
        raise ValueError(f"context {ctx} has rails {row_kind(nb)}, {name} {row_kind(d)}")
    top = f"ctx_{name}"
    c = gdstk.Cell(top)
    inner = _unlabelled_copy(nb.cell, f"{ctx}_nolabel")
    iso = cells.get(name).isolated
    row = [(inner, nb.width)] + ([(build("iso_l")[0].cell, build("iso_l")[0].width)] if iso else [])
    row += [(d.cell, d.width)] + ([(build("iso_r")[0].cell, build("iso_r")[0].width)] if iso else [])
    x = 0
    for part, w in row + [(inner, nb.width)]:
        c.add(gdstk.Reference(part, (x / 1000, 0)))
        x += w
    out = out or cell_dir(name)
    gds = write_gds(out / f"{top}.gds", c)
    ports = sc.ports
    supplies = {p.name for p in cells.get(ctx).pins if p.use != "SIGNAL"} & set(ports)
    cdl = out / f"{top}.cdl"
    cdl.write_text(flatten(top, ports, [("a", ctx, {p: p for p in supplies}), ("c", name, {p: p for p in ports}),
                                        ("b", ctx, {p: p for p in supplies})], subs={name: sc}))
    return gds, cdl, top


SLICE = re.compile(r"hdr_(lv|hv)_x\d+")     # the header switch slices (the names the block flow takes)
KIT_ROW = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_tiehi", "sg13g2_nand2_1")


def abut_unit(name: str) -> list:
    """What goes among the kit cells for `name`: the cell itself, or for a cell placed only inside a switch block
    (CellSpec.isolated) the smallest block as the flow builds it: iso_l, the slice, iso_r; an always-on block
    cell (ohc, seq) after one lv slice, where the block flow puts it; an isolator, the smallest block. Entries are
    names or (name, mirrored)."""
    spec = cells.get(name)
    if not spec.in_block:
        return [name]
    if spec.isolator:
        return ["iso_l", "hdr_lv_x1", "iso_r"]
    if SLICE.fullmatch(name):
        return ["iso_l", name, "iso_r"]
    return ["iso_l", "hdr_lv_x1", name, "iso_r"]


def closing_unit(name: str) -> list:
    """The unit that closes each row of chains. A slice's block there holds it beside itself in every way that
    differs under mirroring (S|S = Sm|Sm, S|Sm, Sm|S) and mirrored beside the isolators: that needs no kit
    neighbour, so it is placed once a row instead of in every chain."""
    if SLICE.fullmatch(name):
        return ["iso_l", (name, True), name, name, (name, True), "iso_r"]
    return abut_unit(name)


def _chain(name: str, kit: str) -> list[list]:
    """Items (each a list of entries placed together) that put `kit` beside the unit on both sides. DRC is the
    same for a layout and its mirror image, so of the eight abutments of a cell O with a kit cell K (each side,
    each in both mirrors; m: mirrored) four are distinct: O|K = Km|Om, O|Km = K|Om, Om|K = Km|O, Om|Km = K|O.
    A freely placeable cell:  O K Om Km (O)  gives O|K, K|Om, Om|Km and Km|O with the next item (the next chain,
    or the row's closing O): all four. A switch block B is placed as the flow places it, never mirrored:
    B K B Km (B) gives B|K, K|B, B|Km, Km|B."""
    unit = abut_unit(name)
    k, km = [kit], [(kit, True)]
    if len(unit) == 1:
        return [[name], k, [(name, True)], km]
    return [unit, k, unit, km]


def abut_layout(name: str, row_width_um: float = 400.0, drawing=None, kit: tuple[str, ...] | None = None,
                out: Path | None = None) -> tuple[Path, str, Composer]:
    """The cell (or its switch block, abut_unit) between every kit CORE cell of the kit LEF (_chain), the chains
    filling rows of about row_width_um, each row closed by one more unit (closing_unit). The rows of chains are
    normal (N) rows, each between two flipped rows of kit cells (with the cell itself among them when it carries a logic well, so
    that it also meets itself across the shared rails); a flipped row of chains would be the mirror image of a
    normal one with other neighbours, which the kit rows give. Blocks in neighbouring rows are therefore never
    offset (the flow aligns them into switch columns: offset, their straps would meet). A row-pair block (hv
    slices) has its mirror in the flipped row above, and two kit rows between pairs. drawing: a drawing of the
    cell to place instead of the built one (a planted fault), kit: the kit cells to use instead of all, out:
    where the layout goes (default build/CELL/). Returns the GDS, the top cell and the Composer (placed
    instances)."""
    spec = cells.get(name)
    top = f"kitall_{name}"
    out = Path(out) if out else cell_dir(name)
    comp = Composer(top)
    unit = abut_unit(name)
    for part in dict.fromkeys(e if isinstance(e, str) else e[0] for e in unit):     # in order: the same bytes
        if part == name and drawing is not None:
            comp.load(write_gds(out / f"{name}.gds", drawing.cell), part)
        else:
            comp.load(build(part)[1], part)
    width = lambda item: sum(comp.width(e if isinstance(e, str) else e[0]) for e in item)
    limit = int(row_width_um * 1000)
    chunks, cur, w = [], [], 0
    for k in (kit or kit_core_cells()):
        ch = _chain(name, k)
        cw = sum(width(i) for i in ch)
        if cur and w + cw > limit:
            chunks.append(cur + [closing_unit(name)])
            cur, w = [], 0
        cur += ch
        w += cw
    chunks.append(cur + [closing_unit(name)])
    flat = lambda items: [e for it in items for e in it]
    rows: dict[int, list] = {}
    for i, items in enumerate(chunks):
        if spec.placement == "pair":
            rows[4 * i] = rows[4 * i + 1] = flat(items)                      # the pair, then two kit rows
        else:
            rows[2 * i] = flat(items if i % 2 == 0 else reversed(items))     # N rows, a flipped kit row between
    widest = max(comp.row(r, 0, k) for k, r in sorted(rows.items()))
    kit_rows = (name,) + KIT_ROW if spec.well in ("VDDV", "both") and not spec.in_block else KIT_ROW
    for k in range(-1, max(rows) + 2):
        if k not in rows:
            comp.fill_row(widest, k, pattern=kit_rows)
    return comp.write(out / f"{top}.gds"), top, comp


def abutments(comp: Composer, name: str) -> set[tuple[str, bool, str, bool, bool]]:
    """(left cell, mirrored, right cell, mirrored, flipped row) of every pair of instances that touch in a row of
    the composed layout, where one of the two is `name`."""
    out = set()
    seq = sorted(zip(comp.placed, comp.mirrored), key=lambda e: (e[0][1], e[0][2]))
    for ((a, ra, xa), ma), ((b, rb, xb), mb) in zip(seq, seq[1:]):
        if ra == rb and xa + comp.width(a) == xb and name in (a, b):
            out.add((a, ma, b, mb, ra % 2 == 1))
    return out



# -- the library's abutment layouts, checked by the kit deck a group of cells at a time ------------------------
# Each cell's abutment layout (abut_layout) is a region of a composed layout: the regions stacked, each moved
# (never turned), region_gap() apart. One kit DRC run (run_drc: the same tables and switches as a lone layout)
# checks a group of regions; its hierarchical (deep) mode checks the kit cells, and the contexts that repeat
# across the regions, once. Each cell's verdict is the markers inside its own region. Measured (2 cores, 2
# threads): one region alone 80-160 s, regions in groups of about 150,000 µm² 30-55 s each.
# The regions share only the deck's derived PWell (the chip area less the NWell) across the gaps: it joins nets
# that hold a PWell band, and in every region those bands are already one net (each kit row's cells join its
# VDD and VSS rails through their devices, which the deck's connectivity treats as conductors), so no net of a
# region changes and no net-dependent rule (NW.b, NW.b1, NBL.*) sees anything else.
ABUT_GROUPS = 6          # groups of the library, of about equal layout area (parallel test workers share them)
ABUT_DIR = BUILD / "abut"


def region_gap() -> int:
    """Space (nm) between the regions of a composed layout: five times the longest reach of a rule of the kit
    deck over the layers the abutment layouts carry, the latch-up distances (LU_a, LU_b of the kit rule table: a
    tie that near an active area satisfies the rule, so a tie of one region could hide another's fault)."""
    r = rules()
    return 5 * max(r["LU_a"], r["LU_b"])


@dataclass
class Region:
    name: str                  # the checked cell
    cell: str                  # its layout's top cell in the composed layout
    box: tuple[float, float, float, float]    # µm, in the composed top cell
    digest: str                # of the region's own GDS (what was composed)
    cells: list[str] = field(default_factory=list)   # every cell below (and including) `cell`


@dataclass
class Composed:
    gds: Path
    top: str
    regions: dict[str, Region]
    gap: int                   # nm between the regions

    def to_json(self) -> dict:
        return {"gds": str(self.gds), "top": self.top, "gap": self.gap,
                "regions": [{"name": r.name, "cell": r.cell, "box": list(r.box), "digest": r.digest,
                             "cells": r.cells} for r in self.regions.values()]}

    @staticmethod
    def from_json(d: dict) -> "Composed":
        regs = {r["name"]: Region(r["name"], r["cell"], tuple(r["box"]), r["digest"], list(r["cells"]))
                for r in d["regions"]}
        return Composed(Path(d["gds"]), d["top"], regs, int(d["gap"]))


def _file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _signature(c: gdstk.Cell) -> str:
    """Content of a cell (its references by target name): two cells of one name are merged only when equal."""
    h = hashlib.sha256()
    polys = sorted((p.layer, p.datatype, p.points.round(4).tobytes()) for p in c.get_polygons(depth=0))
    for lay, dt, pts in polys:
        h.update(f"P{lay}/{dt}".encode() + pts)
    for lab in sorted((l.text, l.layer, l.texttype, round(l.origin[0], 4), round(l.origin[1], 4)) for l in c.labels):
        h.update(repr(lab).encode())
    for r in sorted((r.cell_name, round(r.origin[0], 4), round(r.origin[1], 4), r.rotation, r.magnification,
                     r.x_reflection, repr(r.repetition)) for r in c.references):
        h.update(repr(r).encode())
    return h.hexdigest()


def kit_tiling_area_um2() -> float:
    """The layout area (µm²) past which the kit deck runs its filler tables in tiling mode instead of the deep
    mode (ihp-sg13g2.drc: en_tiles), read from the deck. A composed layout stays below it, so that every table
    runs as it does on one region alone."""
    from adept_slice.layout.rules import kit_path
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")
    m = re.search(r"^\s*en_tiles\s*=\s*chip_area\s*>\s*([\d_.]+)\.um2\s*$", deck.read_text(), re.M)
    if not m:
        raise ValueError(f"{deck}: no en_tiles area found")
    return float(m.group(1).replace("_", ""))


def compose_regions(parts: list[tuple[str, Path, str]], gds: Path, top: str, gap: int | None = None) -> Composed:
    """One layout of the given layouts ((name, gds, top cell), each a region), stacked bottom up in that order,
    `gap` nm apart (default region_gap()), each moved by a translation only. Cells of one name and equal content
    are shared (the kit cells, the isolators); a cell of a name already taken with other content (a planted fault)
    is renamed <name>__<region>. Written atomically to `gds`."""
    gap = region_gap() if gap is None else gap
    gap_um = gap / 1000
    seen: dict[str, tuple[str, gdstk.Cell]] = {}      # name -> (signature, cell)
    top_cell = gdstk.Cell(top)
    regions: dict[str, Region] = {}
    y = 0.0
    for name, path, cell in parts:
        if name in regions:
            raise ValueError(f"{name}: two regions of one cell")
        lib = gdstk.read_gds(str(path))
        by_name = {c.name: c for c in lib.cells}
        if cell not in by_name:
            raise ValueError(f"{path}: no cell {cell}")
        order: list[gdstk.Cell] = []
        done: set[int] = set()

        def visit(c):
            if id(c) not in done:
                done.add(id(c))
                for r in c.references:
                    visit(r.cell if isinstance(r.cell, gdstk.Cell) else by_name[r.cell])
                order.append(c)
        visit(by_name[cell])
        for c in order:                                  # children first: a parent's signature names them finally
            sig = _signature(c)
            if c.name in seen and seen[c.name][0] != sig:
                c.name = f"{c.name}__{name}"
                if c.name in seen and seen[c.name][0] != sig:
                    raise ValueError(f"{path}: cell {c.name} clashes twice")
            if c.name not in seen:
                seen[c.name] = (sig, c)
        region_cell = seen[order[-1].name][1]
        if region_cell is not order[-1]:
            raise ValueError(f"{path}: region cell {cell} is also a cell of another region")
        (x0, y0), (x1, y1) = region_cell.bounding_box()
        top_cell.add(gdstk.Reference(region_cell, (-x0, y - y0)))
        regions[name] = Region(name, region_cell.name, (0.0, y, x1 - x0, y + (y1 - y0)), _file_digest(path),
                               sorted({c.name for c in order}))
        y += (y1 - y0) + gap_um
    width, height = max(r.box[2] for r in regions.values()), y - gap_um
    if width * height > kit_tiling_area_um2():
        raise ValueError(f"{top}: {width:.3f} × {height:.3f} µm is past the area at which the kit deck runs tables "
                         f"tiled ({kit_tiling_area_um2():.0f} µm²), unlike a lone region: compose fewer regions")
    lib = gdstk.Library("adept_slice", unit=1e-6, precision=1e-9)
    for _, c in seen.values():
        lib.add(c)
    lib.add(top_cell)
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_name(f".{gds.stem}.{os.getpid()}.{id(lib)}.gds")
    from adept_slice.layout.build import STAMP
    lib.write_gds(str(tmp), timestamp=STAMP)
    tmp.replace(gds)
    return Composed(gds, top, regions, gap)


def abut_library(names: list[str], out: Path, drawings: dict | None = None,
                 kit: tuple[str, ...] | None = None) -> Composed:
    """The abutment layouts (abut_layout) of `names`, each written under out/regions/, composed as regions of one
    layout out/abut_lib.gds (compose_regions). drawings: {cell: drawing} placed instead of the built cells (a
    planted fault, in that cell's region only); kit: the kit cells to use instead of all."""
    out = Path(out)
    parts = []
    for n in names:
        rdir = out / "regions" / n
        gds, top, _ = abut_layout(n, drawing=(drawings or {}).get(n), kit=kit, out=rdir)
        parts.append((n, gds, top))
    return compose_regions(parts, out / "abut_lib.gds", "abut_lib")


def region_markers(res: DrcResult, lib: Composed) -> tuple[dict[str, Counter], Counter]:
    """({cell: rule counts}, stray) of one DRC run of a composed layout: a marker in the top cell belongs to the
    region whose box, grown by half the gap, holds it; one in a region's own cell to that region; one in a cell
    below to every region holding that cell (a marker of a cell holds for its instances). Stray: the markers of
    no region (or of no position), by rule, cell and place."""
    margin = lib.gap / 2000
    own = {r.cell: n for n, r in lib.regions.items()}
    per: dict[str, Counter] = {n: Counter() for n in lib.regions}
    stray: Counter = Counter()
    for it in res.items:
        base = it.cell.split(":")[0]
        if base == lib.top:
            hits = [n for n, r in lib.regions.items() if r.box[0] - margin <= it.x <= r.box[2] + margin
                    and r.box[1] - margin <= it.y <= r.box[3] + margin]
        elif base in own:
            hits = [own[base]]
        else:
            hits = [n for n, r in lib.regions.items() if base in r.cells]
        if not hits:
            stray[f"{it.rule} in {it.cell or '?'} at ({it.x:.3f}, {it.y:.3f})"] += 1
        for n in hits:
            per[n][it.rule] += 1
    return per, stray


def region_verdicts(res: DrcResult, lib: Composed, names: list[str]) -> dict[str, Check]:
    """Each cell's verdict from one DRC run of a composed layout: the markers inside its region
    (region_markers). A marker of no region, a region missing from the layout, or a result whose verdict, counts
    and markers disagree fails every cell."""
    per, stray = region_markers(res, lib)
    common = []
    missing = [n for n in names if n not in lib.regions]
    if missing:
        common.append(f"no region of {', '.join(missing)} in {lib.gds.name}")
    counted = Counter(i.rule for i in res.items)
    if dict(counted) != dict(res.counts) or res.ok != (not res.items):
        common.append(f"DRC result of {lib.gds.name} inconsistent (verdict {res.ok}, counts {dict(res.counts)}, "
                      f"{len(res.items)} markers)")
    if stray:
        common.append(f"{sum(stray.values())} marker(s) in no region: " + "; ".join(sorted(stray)[:4]))
    out = {}
    for n in names:
        bad = ", ".join(f"{k}×{v}" for k, v in sorted(per.get(n, Counter()).items()))
        ok = not bad and not common and n in lib.regions
        out[n] = Check(ok, "; ".join(([bad] if bad else ["clean"]) + common), res.run_dir)
    return out


def abut_groups(names: list[str], groups: int = ABUT_GROUPS) -> list[list[str]]:
    """`names` in their order cut into `groups` runs of about equal layout area, never between cells of one
    family (drives of one cell, c2 and c2_x2; the two isolators), whose layouts differ least: there the deep mode
    reuses the most. A cell's layout area is estimated from its chain length (two units and two kit cells per kit
    cell), doubled for a row-pair cell."""
    kit = kit_core_cells()
    sizes = kit_sizes()
    kit_w = sum(sizes[k][0] for k in kit)
    unit_w = lambda n: sum(cells.get(e if isinstance(e, str) else e[0]).build().width for e in abut_unit(n)) / 1000
    weight = {n: (2 * len(kit) * unit_w(n) + 2 * kit_w) * (2 if cells.get(n).placement == "pair" else 1)
              for n in names}
    family = lambda n: re.sub(r"_[lr]$", "", re.sub(r"_x\d+$", "", n))
    runs: list[list[str]] = []
    for n in names:
        if runs and family(runs[-1][-1]) == family(n):
            runs[-1].append(n)
        else:
            runs.append([n])
    total = sum(weight.values())
    out, cur, acc = [], [], 0.0
    for run in runs:
        w = sum(weight[n] for n in run)
        if cur and len(out) < groups - 1 and acc + w / 2 > total * (len(out) + 1) / groups:
            out.append(cur)
            cur = []
        cur += run
        acc += w
    return out + [cur] if cur else out


def _group_dir(group: list[str]) -> Path:
    tag = hashlib.sha256(" ".join(group).encode()).hexdigest()[:8]
    return ABUT_DIR / f"{group[0]}-{group[-1]}-{tag}"


class _Claim:
    """A group's composition and DRC run are made by one process at a time (the test workers share build/): a
    lock beside the group's folder, taken waiting or only when free."""

    def __init__(self, gdir: Path):
        gdir.parent.mkdir(parents=True, exist_ok=True)
        self.path = gdir.parent / f".{gdir.name}.claim"
        self.f = None

    def take(self, wait: bool) -> bool:
        self.f = open(self.path, "w")
        try:
            fcntl.flock(self.f, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
            return True
        except BlockingIOError:
            self.f.close()
            self.f = None
            return False

    def release(self) -> None:
        if self.f is not None:
            fcntl.flock(self.f, fcntl.LOCK_UN)
            self.f.close()
            self.f = None


def _group_run(group: list[str], gdir: Path, want: dict[str, str] | None) -> tuple[Composed, DrcResult]:
    """The group's composed layout and its DRC result, under the group's claim. The manifest of the last
    composition is reused when every region of `want` ({cell: digest of its abutment layout as composed now})
    is in it as composed now; otherwise (and always when want is None) the group is composed again. run_drc
    caches the result on the composed layout's bytes."""
    manifest = gdir / "manifest.json"
    lib = None
    if manifest.is_file() and want is not None:
        try:
            lib = Composed.from_json(json.loads(manifest.read_text()))
        except (ValueError, KeyError, TypeError) as e:
            raise RuntimeError(f"{manifest} cannot be read ({e!r}): remove it to compose the group again") from e
        if any(lib.regions.get(n) is None or lib.regions[n].digest != d for n, d in want.items()):
            lib = None
        elif not lib.gds.is_file():
            lib = None
    if lib is None:
        lib = abut_library(group, gdir)
        tmp = manifest.with_name(f".manifest.{os.getpid()}.json")
        tmp.write_text(json.dumps(lib.to_json()))
        tmp.replace(manifest)
    return lib, run_drc(lib.gds, lib.top, gdir / "drc")


def abut_group(name: str, among: list[str] | None = None) -> tuple[list[str], Composed, DrcResult, tuple[Path, str]]:
    """The DRC run of the group (abut_groups of `among`, default the library) that holds `name`. A process
    first makes every group that has no result yet and is free (its own first), so that parallel workers share
    the groups instead of waiting; then it takes its own group's result, waiting for a worker that makes it."""
    names = list(among or cells.all_cells())
    if name not in names:
        raise ValueError(f"{name} is not among the cells {names}")
    groups = abut_groups(names)
    mine = next(g for g in groups if name in g)
    for g in [mine] + [g for g in groups if g is not mine]:
        gdir = _group_dir(g)
        if (gdir / "manifest.json").is_file() and (gdir / "drc" / "result.json").is_file():
            continue
        claim = _Claim(gdir)
        if claim.take(wait=False):
            try:
                _group_run(g, gdir, None)
            finally:
                claim.release()
    gdir = _group_dir(mine)
    rdir = gdir / "check" / name
    gds, top, _ = abut_layout(name, out=rdir)              # the region as it is composed now
    claim = _Claim(gdir)
    claim.take(wait=True)
    try:
        lib, res = _group_run(mine, gdir, {name: _file_digest(gds)})
    finally:
        claim.release()
    return mine, lib, res, (gds, top)


def abut(name: str, among: list[str] | None = None) -> Check:
    """Kit DRC of the cell among every kit CORE cell (abut_layout), read from its group's run (abut_group: the
    markers in its region, region_verdicts); for cells with a true-VDD well also the switch-well isolation
    (wellcheck.py), which the kit deck cannot ask across a header (it joins source and drain through the
    diffusion)."""
    group, lib, res, (gds, top) = abut_group(name, among)
    v = region_verdicts(res, lib, group)[name]
    kit = len(kit_core_cells())
    detail = v.detail + f" among {kit} kit cells (one run of {len(group)} cells' layouts)"
    ok = v.ok
    if cells.get(name).well in ("VDD", "both"):
        w = wellcheck.check(gds, top)
        ok &= w.ok and w.switch_wells > 0
        detail += f"; switch well to logic wells {w.min_space_um:.3f} µm" + ("" if w.ok else " **< NW_b1**")
    return Check(ok, detail, res.run_dir)
