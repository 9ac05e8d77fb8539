"""One rules table: kit rule values read by rule ID, our frame values, the kit layer map.

All lengths inside the project are integer nanometres; the kit JSON holds micrometres.
"""
from __future__ import annotations

import json
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from adept_slice.needs import NotInstalled, kit_dir


class FrameError(ValueError):
    """A frame value or a drawn coordinate that the frame refuses."""


class KitNotFound(NotInstalled):
    """A file of the IHP kit or the ORFS flow is not where PDK_ROOT / FLOW_HOME say (the message is the whole story)."""


def pdk_root() -> Path:
    return kit_dir()


def kit_path(*parts: str) -> Path:
    return pdk_root().joinpath(*parts)


RULE_JSON = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
LAYER_PROPS = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
TRACKS_TCL = ("platforms", "ihp-sg13g2", "make_tracks.tcl")
STDCELL = ("libs.ref", "sg13g2_stdcell")


def um_to_nm(v: float) -> int:
    return int(round(v * 1000.0))


class Rules:
    """Kit rule values by rule ID (`NW_b1`, `M1_a`, ...), in nm, exactly as run_drc.py reads them."""

    def __init__(self, path: Path | None = None):
        self.path = Path(path) if path else kit_path(*RULE_JSON)
        with open(self.path) as f:
            self._um = json.load(f)["drc_rules"]
        self.used: set[str] = set()

    def __getitem__(self, key: str) -> int:
        if key not in self._um:
            raise KeyError(f"rule {key!r} not in {self.path}")
        self.used.add(key)
        return um_to_nm(float(self._um[key]))

    def um(self, key: str) -> float:
        self.used.add(key)
        return float(self._um[key])

    def area_nm2(self, key: str) -> int:
        """Area rules (µm²) converted to nm²."""
        self.used.add(key)
        return int(round(float(self._um[key]) * 1e6))

    def __contains__(self, key: str) -> bool:
        return key in self._um


def _read_make_tracks(layer: str) -> tuple[int, int]:
    """(pitch, offset) of the vertical tracks the ORFS router uses for `layer`."""
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    path = Path(flow).joinpath(*TRACKS_TCL)
    if not path.is_file():
        raise KitNotFound(f"ORFS platform file {path} not found (set FLOW_HOME to the ORFS flow directory)")
    text = path.read_text()
    m = re.search(rf"make_tracks\s+{layer}\s+-x_offset\s+([\d.]+)\s+-x_pitch\s+([\d.]+)", text)
    if not m:
        raise FrameError(f"no make_tracks line for {layer} in {path}")
    return um_to_nm(float(m.group(2))), um_to_nm(float(m.group(1)))


@dataclass(frozen=True)
class Frame:
    """Our own frame values (nm). Validated on construction."""

    grid: int
    row_height: int = 3780
    site: int = 480
    rail_width: int = 440            # matches the kit's 0.44 µm rails so slices abut kit cells
    nwell_y0: int = 1750             # logic NWell bottom edge, as in the kit cells (well abutment)
    nwell_overhang: int = 390        # logic NWell past the top cell edge (kit cells: 4.17 - 3.78)
    nwell_side: int = 240            # logic NWell past the side cell edges (kit cells)
    m2_pitch: int = 420              # filled from make_tracks.tcl by frame()
    m2_offset: int = 0
    m3_pitch: int = 480
    m3_offset: int = 0
    strap_x: int = 480               # centre of the Metal3 true-VDD strap, from slice origin
    strap_width: int = 440           # Metal3 strap width

    def __post_init__(self):
        for name in ("row_height", "site", "rail_width", "nwell_y0", "nwell_overhang", "nwell_side",
                     "m2_pitch", "m2_offset", "m3_pitch", "m3_offset", "strap_x", "strap_width"):
            v = getattr(self, name)
            if v % self.grid:
                raise FrameError(f"frame value {name}={v} nm is off the {self.grid} nm grid")
        if self.row_height <= 0 or self.site <= 0:
            raise FrameError("row height and site must be positive")

    def check_width(self, width: int) -> int:
        """Refuse a cell width that is not a positive multiple of the site."""
        if width <= 0 or width % self.site:
            raise FrameError(f"cell width {width / 1000:.3f} µm is not a positive multiple of the "
                             f"{self.site / 1000:.2f} µm site")
        return width

    def check_grid(self, *coords: int) -> None:
        for c in coords:
            if int(c) != c or int(c) % self.grid:
                raise FrameError(f"coordinate {c} nm is off the {self.grid} nm manufacturing grid")


@lru_cache(maxsize=None)
def rules() -> Rules:
    return Rules()


@lru_cache(maxsize=None)
def frame() -> Frame:
    m2_pitch, m2_offset = _read_make_tracks("Metal2")
    m3_pitch, m3_offset = _read_make_tracks("Metal3")
    return Frame(grid=rules()["grid"], m2_pitch=m2_pitch, m2_offset=m2_offset,
                 m3_pitch=m3_pitch, m3_offset=m3_offset)


@dataclass(frozen=True)
class KitWells:
    """The kit CORE cells' NWell as drawn (nm), read from the kit GDS: the worst side overhang, and every
    vertical well edge that faces out of a cell side, as (cell, mirrored, overhang past the facing cell edge,
    y0, y1). mirrored: the edge is on the cell's right side (it faces a left neighbour when the cell is
    mirrored)."""
    side: int
    side_cell: str
    side_mirrored: bool
    edges: tuple


@lru_cache(maxsize=None)
def kit_core_geometry() -> dict[str, tuple[int, object]]:
    """Kit CORE cell -> (width in nm from the kit LEF SIZE, its gdstk cell from the kit GDS)."""
    import gdstk
    lef = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    widths = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", lef, re.S | re.M):
        if re.search(r"CLASS CORE\b", m.group(2)):
            size = re.search(r"SIZE ([\d.]+) BY", m.group(2))
            widths[m.group(1)] = um_to_nm(float(size.group(1)))
    lib = gdstk.read_gds(str(kit_path(*STDCELL, "gds", "sg13g2_stdcell.gds")))
    return {c.name: (widths[c.name], c) for c in lib.cells if c.name in widths}


@lru_cache(maxsize=None)
def kit_wells() -> KitWells:
    """Read from the kit GDS (cell edges from the kit LEF SIZE) instead of assumed: most kit wells overhang the
    sides by 0.24 µm, a few by more, and their outlines differ. Isolators are sized from these."""
    nw = layer("NWell")
    edges = []
    for name, (w, c) in kit_core_geometry().items():
        for poly in c.get_polygons(layer=nw[0], datatype=nw[1]):
            pts = [(um_to_nm(x), um_to_nm(y)) for x, y in poly.points]
            for (xa, ya), (xb, yb) in zip(pts, pts[1:] + pts[:1]):
                if xa != xb:
                    continue
                lo, hi = min(ya, yb), max(ya, yb)
                if xa <= w // 2:
                    edges.append((name, False, -xa, lo, hi))     # left side: faces a cell on its left
                else:
                    edges.append((name, True, xa - w, lo, hi))
    if not edges:
        raise FrameError("no NWell found in the kit's CORE cells")
    worst = max(edges, key=lambda e: e[2])
    return KitWells(worst[2], worst[0], worst[1], tuple(edges))


@lru_cache(maxsize=None)
def kit_psd_near_sides() -> tuple:
    """Every piece of kit CORE cells' pSD above their rail-tap implant band that comes within pSD_b of a cell
    side (or past it), read from the kit GDS, as seen from a neighbour: (x0, y0, x1, y1, kit cell, side) with
    x measured into the neighbour from the shared edge (negative: inside the kit cell). side: "right" when the
    kit cell sits on the neighbour's left, unmirrored, "left" when it sits there mirrored (either side of the
    neighbour gives the same by symmetry)."""
    import gdstk
    import klayout.db as db
    r = rules()
    band = (r["Cnt_a"] + 2 * r["Cnt_c"]) // 2 + r["pSD_c1"]     # the rail tap's pSD: half a tap plus pSD_c1
    ps = layer("pSD")
    out = []
    for name, (w, c) in kit_core_geometry().items():
        reg = db.Region()
        for poly in c.get_polygons(layer=ps[0], datatype=ps[1]):
            reg.insert(db.Polygon([db.Point(um_to_nm(x), um_to_nm(y)) for x, y in poly.points]))
        reg.merge()
        for side, win in (("right", db.Box(w - r["pSD_b"], band + 1, 10 * w, 10 * w)),
                          ("left", db.Box(-10 * w, band + 1, r["pSD_b"], 10 * w))):
            for t in (reg & db.Region(win)).decompose_trapezoids_to_region().each():
                b = t.bbox()
                x0, x1 = (b.left - w, b.right - w) if side == "right" else (-b.right, -b.left)
                out.append((x0, b.bottom, x1, b.top, name, side))
    if not out:
        raise FrameError("no pSD found near the sides of the kit's CORE cells")
    return tuple(out)


def kit_psd_limit(x0: int, x1: int) -> tuple[int, str, str] | None:
    """(y, kit cell, side): the highest top (nm, on the grid) of a pSD box of ours spanning x0..x1 inside our cell
    side, below the kit cells' pSD beside it, that keeps the Euclidean pSD_b of the kit's rule (ext_space) from
    every piece (kit_psd_near_sides), and the kit cell and side that set it; None when no piece comes within
    pSD_b of the box's sides."""
    import math
    r, g = rules(), frame().grid
    best = None
    for kx0, ky0, kx1, ky1, name, side in kit_psd_near_sides():
        gap = max(0, x0 - kx1, kx0 - x1)                       # horizontal; 0 where they overlap
        if gap >= r["pSD_b"]:
            continue
        need = r["pSD_b"] ** 2 - gap ** 2
        top = ky0 - math.isqrt(need - 1) - 1                   # the largest y with (ky0 - y)^2 + gap^2 >= pSD_b^2
        top -= top % g
        if best is None or top < best[0]:
            best = (top, name, side)
    return best


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Kit layer names ('Metal1.drawing', 'Metal1.text', ...) -> (layer, datatype), from the kit's .lyp."""
    out = {}
    root = ET.parse(kit_path(*LAYER_PROPS)).getroot()
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and re.fullmatch(r"\d+/\d+", src.strip()):
            lay, dt = src.strip().split("/")
            out[name.strip()] = (int(lay), int(dt))
    return out


def layer(name: str) -> tuple[int, int]:
    """'Metal1' means the drawing purpose; 'Metal1.pin' / 'Metal1.text' name other purposes."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return layers()[full]
    except KeyError:
        raise KeyError(f"layer {full!r} not in the kit layer properties") from None
