"""Per-cell checks: DRC, LVS (in context for cells without devices), abutment with kit cells."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from adept_slice.layout import cells
from adept_slice.layout import wellcheck
from adept_slice.layout.build import build, cell_dir, write_gds
from adept_slice.layout.compose import Composer
from adept_slice.verify.cdl import PININFO, Subckt, device_nets, flatten, ours
from adept_slice.verify.kit import DrcResult, kit_core_cells, run_drc, run_lvs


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


def abut(name: str) -> Check:
    """Kit DRC of the cell among every kit CORE cell (abut_layout); for cells with a true-VDD well also the
    switch-well isolation (wellcheck.py), which the kit deck cannot ask across a header (it joins source and
    drain through the diffusion)."""
    gds, top, comp = abut_layout(name)
    r = run_drc(gds, top, cell_dir(name) / "abut")
    kit = len(kit_core_cells())
    detail = drc_summary(r) + f" among {kit} kit cells"
    ok = r.ok
    if cells.get(name).well in ("VDD", "both"):
        w = wellcheck.check(gds, top)
        ok &= w.ok and w.switch_wells > 0
        detail += f"; switch well to logic wells {w.min_space_um:.3f} µm" + ("" if w.ok else " **< NW_b1**")
    return Check(ok, detail, r.run_dir)
