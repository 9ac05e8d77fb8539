"""Switch blocks (iso_l + N header slices + iso_r, SLEEP joined on Metal2) and their composition with kit
rows for DRC and LVS."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import gdstk
import klayout.db as db

from adept_slice.layout import cells
from adept_slice.layout import wellcheck
from adept_slice.layout.build import BUILD, build, write_gds
from adept_slice.layout.compose import Composer
from adept_slice.layout.draw import NM
from adept_slice.layout.rules import frame, layer, rules
from adept_slice.layout.wellcheck import WellCheck
from adept_slice.verify.cdl import flatten
from adept_slice.verify.kit import DrcResult, LvsResult, run_drc, run_lvs

KIT_ROW = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_nand2_1", "sg13g2_tiehi")


def block_name(slice_cell: str, n: int, iso_l: str = "iso_l", iso_r: str = "iso_r", extra: tuple = ()) -> str:
    return (f"blk_{slice_cell}_n{n}" + "".join(f"_{e}" for e in extra)
            + ("" if (iso_l, iso_r) == ("iso_l", "iso_r") else f"_{iso_l}_{iso_r}"))


def block_parts(slice_cell: str, n: int, iso_l: str = "iso_l", iso_r: str = "iso_r", extra: tuple = ()) -> list[str]:
    return [iso_l] + [slice_cell] * n + list(extra) + [iso_r]


@lru_cache(maxsize=None)
def sleep_joined(slice_cell: str, part: str) -> bool:
    """Whether a cell's SLEEP pin lines up with the slice's, so that the block's Metal2 bar joins it (seq beside
    lv slices; beside hv slices its SLEEP pin sits lower, and the block flow's router wires it)."""
    pins = cells.get(part).build().pins.get("SLEEP", [])
    (_, s), = cells.get(slice_cell).build().pins["SLEEP"]
    return any(min(b.y1, s.y1) - max(b.y0, s.y0) >= rules()["Mn_a"] for _, b in pins)


def switch_block(slice_cell: str, n: int, iso_l: str = "iso_l", iso_r: str = "iso_r",
                 iso_drawings: dict | None = None, slice_drawing=None, extra: tuple = ()) -> tuple[gdstk.Cell, int]:
    """The block as a gdstk cell (our cells referenced) and its width in nm. iso_drawings may replace an
    isolator, slice_drawing the slice, by a modified drawing (fault tests). extra: always-on cells placed after
    the slices, inside the isolators (ohc shares the switch's VDD well); the SLEEP bar reaches an extra's SLEEP
    pin where it lines up with the slices' (sleep_joined)."""
    iso_drawings = dict(iso_drawings or {})
    if slice_drawing is not None:
        iso_drawings[slice_cell] = slice_drawing
    parts = block_parts(slice_cell, n, iso_l, iso_r, extra)
    top = gdstk.Cell(block_name(slice_cell, n, iso_l, iso_r, extra))
    x = 0
    sleep_boxes = []
    seen = {}
    iso_w = 0
    for p in parts:
        if p in iso_drawings:
            d = iso_drawings[p]
        elif p in seen:
            d = seen[p]
        else:
            d = build(p)[0]
        seen[p] = d
        iso_w = iso_w or d.width
        top.add(gdstk.Reference(d.cell, (x * NM, 0)))
        if p == slice_cell or (p in extra and sleep_joined(slice_cell, p)):
            for metal, b in d.pins.get("SLEEP", []):
                sleep_boxes.append((x + b.x0, b.y0, x + b.x1, b.y1))
        x += d.width
    if sleep_boxes:
        # one SLEEP across the block: a Metal2 bar through the slices' pins
        y0 = max(b[1] for b in sleep_boxes)
        y1 = min(b[3] for b in sleep_boxes)
        r = rules()
        if y1 - y0 < r["Mn_a"]:
            raise ValueError(f"{top.name}: SLEEP pins of the slices do not line up")
        lay, dt = layer("Metal2")
        # the bar starts over iso_l's middle, where a pair's two bars are joined by a vertical Metal2 wire
        x0 = min(sleep_boxes[0][0], iso_w // 2 - r["Mn_a"])
        top.add(gdstk.rectangle((x0 * NM, y0 * NM), (sleep_boxes[-1][2] * NM, y1 * NM), layer=lay, datatype=dt))
    return top, x


def _strip_texts(ly: db.Layout, names: set[str]) -> None:
    """Remove labels from the kit neighbour cells (their pin names would collide when flattened)."""
    for n in names:
        c = ly.cell(n)
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            for s in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(s)


def compose(slice_cell: str, n: int, out_dir: Path, column_rows: int | None = None,
            iso_l: str = "iso_l", iso_r: str = "iso_r", iso_drawings: dict | None = None, slice_drawing=None,
            extra: tuple = (), extra_rows: tuple | None = None,
            kit_left: tuple = ("sg13g2_inv_1", "sg13g2_fill_1"),
            kit_right: tuple = ("sg13g2_fill_1", "sg13g2_nand2_1"), kit_rows: bool = True) -> tuple[Path, Path, str]:
    """A block in a row between kit logic cells with flipped kit rows above and below.

    A row-pair slice gets the block mirrored in the flipped row above (the pair), kit rows around the pair.
    column_rows=k stacks the block (or the pair) in k consecutive rows, alternating orientation, with kit rows
    at the column ends. extra_rows: the rows whose block carries `extra` (default all; the block flow puts a
    seq stage in the first row of its group only). kit_rows=False leaves the rows above and below empty (for a
    narrowed-cell fault, whose right-hand neighbours sit off the site grid). Returns (gds, flattened cdl, top)."""
    spec = cells.get(slice_cell)
    blk, bw = switch_block(slice_cell, n, iso_l, iso_r, iso_drawings, slice_drawing, extra)
    rows = column_rows or (2 if spec.placement == "pair" else 1)
    extra_rows = tuple(range(rows)) if extra_rows is None else tuple(extra_rows)
    plain = switch_block(slice_cell, n, iso_l, iso_r, iso_drawings, slice_drawing)[0] \
        if extra and len(extra_rows) < rows else None
    name = blk.name + (f"_col{column_rows}" if column_rows else "") \
        + ("" if plain is None else "_in_row" + "_".join(map(str, extra_rows))) + "_in_kit"
    out_dir.mkdir(parents=True, exist_ok=True)
    comp = Composer(name)
    blocks = {}
    for b in [blk] + ([plain] if plain is not None else []):
        comp.load(write_gds(out_dir / f"{b.name}.gds", b), b.name)
        blocks[b.name] = b
    x = 0
    for r in range(rows):
        b = blk if r in extra_rows else plain
        x = max(x, comp.row(list(kit_left) + [b.name] + list(kit_right), 0, r))
    for r in ((-1, rows) if kit_rows else ()):
        comp.fill_row(x, r, pattern=KIT_ROW)
    if spec.placement == "pair":
        # join the SLEEP bars of each pair through iso_l (the slices themselves carry VDD on Metal2)
        bars = [b for b in blk.polygons if (b.layer, b.datatype) == layer("Metal2")]
        (bx0, by0), (bx1, by1) = bars[-1].bounding_box()
        h = frame().row_height
        li = comp.ly.layer(*layer("Metal2"))
        xl = [x for c, r, x in comp.placed if c in blocks]
        for r0 in range(0, rows - 1, 2):
            xb = xl[r0] + int(round(bx0 / NM))
            w = rules()["Mn_a"] * 2
            ya = r0 * h + int(round(by0 / NM))
            yb = (r0 + 2) * h - int(round(by0 / NM))
            comp.top.shapes(li).insert(db.Box(xb, ya, xb + w, yb))
    kit_used = {c for c, _, _ in comp.placed} - set(blocks)
    _strip_texts(comp.ly, kit_used)
    gds = comp.write(out_dir / f"{name}.gds")
    # the flattened schematic, instance by instance. Rails are numbered k (at y = k·H): an N row r has VSS on
    # rail r and VDD on rail r+1, a flipped row VDD on rail r. The block rows' VDD rails carry VDDV (kit rows
    # sharing them too); every other VDD rail is a net of its own.
    insts = []
    for k, (cname, row, x) in enumerate(comp.placed):
        rail = row + 1 if row % 2 == 0 else row
        tag = f"{row}".replace("-", "m")
        vdd = "VDDV" if 1 <= rail <= rows else f"vdd_rail{rail}".replace("-", "m")
        if cname in blocks:
            here = extra if cname == blk.name else ()
            for j, p in enumerate(block_parts(slice_cell, n, iso_l, iso_r, here)):
                nets = {"VDD": "VDD", "VDDV": vdd, "VSS": "VSS"}
                if p == slice_cell or sleep_joined(slice_cell, p):
                    nets["SLEEP"] = "SLEEP"
                insts.append((f"r{tag}b{j}", p, nets))
        else:
            insts.append((f"r{tag}i{k}", cname, {"VDD": vdd, "VSS": "VSS"}))
    ports = ["SLEEP", "VDD", "VDDV", "VSS"]
    cdl = out_dir / f"{name}.cdl"
    cdl.write_text(flatten(name, ports, insts))
    return gds, cdl, name


def check(slice_cell: str, n: int, tag: str, lvs: bool = True, **kw) -> tuple[DrcResult, WellCheck, LvsResult | None]:
    """Kit DRC, the device-aware switch-well check (wellcheck.py) and kit LVS of a composed block."""
    out = BUILD / "blocks" / tag
    gds, cdl, top = compose(slice_cell, n, out, **kw)
    d = run_drc(gds, top, out / "drc")
    w = wellcheck.check(gds, top)
    l = run_lvs(gds, cdl, top, out / "lvs") if lvs else None
    return d, w, l
