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
from adept_slice.verify.cdl import flatten, ours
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


CONTEXT_CELL = "tielo"   # a cell with devices whose rails reach the checked cell from both sides
RAILS = ("VDDV", "VSS")  # the Metal1 rails a row shares (true VDD is a Metal3 strap, not a rail)


def unlinked_rails(name: str) -> list[str]:
    """Rail pins of the cell that no device of its CDL touches: single-cell LVS never compares them (a cut
    rail leaves the netlist unchanged), so they are compared in a context where the rail links two devices.
    Device-free cells have all their rails so (fill, tap, isolators); ohc has VDDV, header slices VSS."""
    sc = ours(name)
    used = {n for dev in sc.devices for n in dev[1:5]}
    return [p for p in RAILS if p in sc.ports and p not in used]


def rail_open(d, rail: str) -> bool:
    """True when the cell's Metal1 rail (VSS at y = 0, VDDV at the top edge) does not run unbroken across the
    cell width. The kit's LVS joins the P+ taps through the substrate, so an open VSS rail in a cell without
    NMOS (header slices) is invisible to LVS even in context; this geometric check sees it."""
    from adept_slice.layout.rules import frame, layer
    lay, dt = layer("Metal1")
    y = 0 if rail == "VSS" else d.height
    h = frame().rail_width // 2
    band = gdstk.rectangle((0, (y - h) / 1000), (d.width / 1000, (y + h) / 1000))
    metal = [p for p in d.cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    missing = gdstk.boolean(band, metal, "not")
    return any(p.area() > 1e-9 for p in missing)


def lvs(name: str) -> Check:
    spec = cells.get(name)
    if not spec.cdl.is_file():
        return Check(False, f"no hand-written CDL at {spec.cdl}")
    d, gds = build(name)
    unlinked = unlinked_rails(name)
    details, ok, run_dir = [], True, ""
    if cdl_devices(spec.cdl.read_text()):
        r = run_lvs(gds, spec.cdl, name, cell_dir(name) / "lvs")
        ok, run_dir = r.ok, r.run_dir
        details.append(r.detail)
    # KLayout extracts no circuit from a layout without devices (the kit's sg13g2_fill_1 fails alone the
    # same way), and a rail no device touches is never compared; such rails are checked with the cell as the
    # only link between two device cells whose labels are removed: an open or short in them changes the netlist.
    if unlinked:
        gds_ctx, cdl_ctx, top = lvs_context(name, d)
        r = run_lvs(gds_ctx, cdl_ctx, top, cell_dir(name) / "lvs_ctx")
        ok &= r.ok
        run_dir = run_dir or r.run_dir
        ctx = f"{CONTEXT_CELL}|iso_l|{name}|iso_r|{CONTEXT_CELL}" if spec.isolated else f"{CONTEXT_CELL}|{name}|{CONTEXT_CELL}"
        details.append(f"{'/'.join(unlinked)} in context ({ctx}): {r.detail}")
        opens = [p for p in unlinked if rail_open(d, p)]
        if opens:
            ok = False
            details.append(f"rail {'/'.join(opens)} open across the cell")
    return Check(ok, "; ".join(details), run_dir)


def _unlabelled_copy(cell: gdstk.Cell, new: str) -> gdstk.Cell:
    c = gdstk.Cell(new)
    for p in cell.polygons:
        c.add(p.copy())
    return c


def lvs_context(name: str, d, out: Path | None = None) -> tuple[Path, Path, str]:
    """The drawing d of cell `name` between two label-free context cells sharing its rails (a cell that needs
    a switch block gets its isolators in between, as placed); the schematic is the cell's own CDL with the
    context cells' devices on the same rail nets."""
    ctx = cells.get(CONTEXT_CELL)
    nb = ctx.build()
    top = f"ctx_{name}"
    c = gdstk.Cell(top)
    inner = _unlabelled_copy(nb.cell, f"{CONTEXT_CELL}_nolabel")
    iso = cells.get(name).isolated
    row = [(inner, nb.width)] + ([(build("iso_l")[0].cell, build("iso_l")[0].width)] if iso else [])
    row += [(d.cell, d.width)] + ([(build("iso_r")[0].cell, build("iso_r")[0].width)] if iso else [])
    x = 0
    for part, w in row + [(inner, nb.width)]:
        c.add(gdstk.Reference(part, (x / 1000, 0)))
        x += w
    out = out or cell_dir(name)
    gds = write_gds(out / f"{top}.gds", c)
    ports = ours(name).ports
    rails = {p: p for p in RAILS}
    assert set(ours(CONTEXT_CELL).ports) >= set(RAILS) and set(ports) >= set(RAILS)
    cdl = out / f"{top}.cdl"
    cdl.write_text(flatten(top, ports, [("a", CONTEXT_CELL, rails), ("c", name, {p: p for p in ports}),
                                        ("b", CONTEXT_CELL, rails)]))
    return gds, cdl, top


def abut_layout(name: str) -> tuple[Path, str]:
    """The cell in a row between kit cells, abutted to itself and mirrored, under and over flipped rows of kit
    cells (with the cell itself among them when it carries a logic well: switch slices and isolators are
    placed as blocks, and blocks in neighbouring rows are aligned into switch columns).

    A switch slice goes inside isolators (that is its placement rule); a row-pair slice is placed with its
    mirror in the flipped row above, and the kit rows go above and below the pair."""
    spec = cells.get(name)
    _, gds = build(name)
    top = f"abut_{name}"
    comp = Composer(top)
    comp.load(gds, name)
    if spec.isolated:
        for iso in ("iso_l", "iso_r"):
            comp.load(build(iso)[1], iso)
        row = ["sg13g2_inv_1", "iso_l", name, "iso_r", "sg13g2_fill_1", "iso_l", (name, True), name, name,
               "iso_r", "sg13g2_inv_1", "sg13g2_tiehi"]
    else:
        row = ["sg13g2_inv_1", name, "sg13g2_fill_1", (name, True), name, name, "sg13g2_inv_1", "sg13g2_tiehi"]
    x = comp.row(row, 0, 0)
    rows = [0]
    if spec.placement == "pair":
        comp.row(row, 0, 1)
        rows.append(1)
    kit = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_tiehi", "sg13g2_nand2_1")
    for r in (rows[0] - 1, rows[-1] + 1):
        # a logic slice also meets itself across the shared rails (flipped rows), among kit cells
        comp.fill_row(x, r, pattern=(name,) + kit if spec.well in ("VDDV", "both") else kit)
    out = comp.write(cell_dir(name) / f"{top}.gds")
    return out, top


def abut(name: str) -> Check:
    """Kit DRC of the abutment layout; for switch cells also the switch-well isolation (wellcheck.py), which
    the kit deck cannot ask across a header (it joins source and drain through the diffusion)."""
    gds, top = abut_layout(name)
    r = run_drc(gds, top, cell_dir(name) / "abut")
    detail = drc_summary(r)
    ok = r.ok
    if cells.get(name).well in ("VDD", "both"):
        w = wellcheck.check(gds, top)
        ok &= w.ok and w.switch_wells > 0
        detail += f"; switch well to logic wells {w.min_space_um:.3f} µm" + ("" if w.ok else " **< NW_b1**")
    return Check(ok, detail, r.run_dir)


def among_kit_cells_layout(name: str, row_width_um: float = 400.0) -> tuple[Path, str, list[tuple[str, int, int]]]:
    """A freely placeable cell between every kit CORE cell (the kit LEF's CLASS CORE macros), on both of its
    sides, the cell and the kit cell each in both mirrors: per kit cell K (m: mirrored, O the cell)
        K O K Om K Km O Km Om Km
    which abuts O|K, K|O, Om|K, K|Om, O|Km, Km|O, Om|Km, Km|Om. The groups fill rows of about row_width_um;
    each row is repeated in the flipped row above with its groups in reverse order (so the cell also meets
    other kit cells and itself across the shared rails), with kit rows below and above the whole.
    Returns the GDS, the top cell and the placed instances (cell, row, x)."""
    _, gds = build(name)
    top = f"kitall_{name}"
    comp = Composer(top)
    comp.load(gds, name)
    groups = [[k, name, k, (name, True), k, (k, True), name, (k, True), (name, True), (k, True)]
              for k in kit_core_cells()]
    limit = int(row_width_um * 1000)
    chunks, cur, w = [], [], 0
    for g in groups:
        gw = sum(comp.width(e if isinstance(e, str) else e[0]) for e in g)
        if cur and w + gw > limit:
            chunks.append(cur)
            cur, w = [], 0
        cur.append(g)
        w += gw
    chunks.append(cur)
    widest = 0
    for i, ch in enumerate(chunks):
        x = comp.row([e for g in ch for e in g], 0, 2 * i)
        comp.row([e for g in reversed(ch) for e in g], 0, 2 * i + 1)
        widest = max(widest, x)
    kit = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_tiehi", "sg13g2_nand2_1")
    comp.fill_row(widest, -1, pattern=kit)
    comp.fill_row(widest, 2 * len(chunks), pattern=kit)
    out = comp.write(cell_dir(name) / f"{top}.gds")
    return out, top, comp.placed
