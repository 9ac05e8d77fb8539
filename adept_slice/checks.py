"""Per-cell checks: DRC, LVS (in context for cells without devices), abutment with kit cells."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import cells
from .build import build, cell_dir, write_gds
from . import wellcheck
from .compose import Composer
from .kit import DrcResult, run_drc, run_lvs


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


CONTEXT_CELL = "tielo"   # a cell with devices whose rails reach the device-free cell from both sides


def lvs(name: str) -> Check:
    spec = cells.get(name)
    if not spec.cdl.is_file():
        return Check(False, f"no hand-written CDL at {spec.cdl}")
    d, gds = build(name)
    if cdl_devices(spec.cdl.read_text()):
        r = run_lvs(gds, spec.cdl, name, cell_dir(name) / "lvs")
        return Check(r.ok, r.detail, r.run_dir)
    # KLayout extracts no circuit from a layout without devices (the kit's sg13g2_fill_1 fails alone the
    # same way), so a device-free cell is checked as the only link between two device cells whose labels
    # are removed: an open or short in its rails or ties changes the netlist.
    gds_ctx, cdl_ctx, top = lvs_context(name, d)
    r = run_lvs(gds_ctx, cdl_ctx, top, cell_dir(name) / "lvs")
    return Check(r.ok, f"in context ({CONTEXT_CELL}|{name}|{CONTEXT_CELL}): {r.detail}", r.run_dir)


def _unlabelled_copy(cell: gdstk.Cell, new: str) -> gdstk.Cell:
    c = gdstk.Cell(new)
    for p in cell.polygons:
        c.add(p.copy())
    return c


def lvs_context(name: str, d, out: Path | None = None) -> tuple[Path, Path, str]:
    ctx = cells.get(CONTEXT_CELL)
    nb = ctx.build()
    top = f"ctx_{name}"
    c = gdstk.Cell(top)
    inner = _unlabelled_copy(nb.cell, f"{CONTEXT_CELL}_nolabel")
    c.add(gdstk.Reference(inner, (0, 0)))
    c.add(gdstk.Reference(d.cell, (nb.width / 1000, 0)))
    c.add(gdstk.Reference(inner, ((nb.width + d.width) / 1000, 0)))
    out = out or cell_dir(name)
    gds = write_gds(out / f"{top}.gds", c)
    body = ctx.cdl.read_text()
    sub = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", body, re.M | re.I)
    ports = sub.group(2).split()
    devs = cdl_devices(body)
    lines = [f".SUBCKT {top} VDDV VSS"]
    for side in ("a", "b"):
        for dev in devs:
            f = dev.split()
            nets = [n if n in ("VDDV", "VSS") else f"{n}_{side}" for n in f[1:5]]
            lines.append(" ".join([f"{f[0]}{side}"] + nets + f[5:]))
    lines.append(".ENDS")
    cdl = out / f"{top}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    assert set(ports) >= {"VDDV", "VSS"}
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
