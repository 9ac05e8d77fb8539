"""Our cells against the kit's standard cells by KLayout XOR: diffusion (Activ), poly (GatPoly) and first metal
(Metal1) of every cell of ours, as drawn, against every cell of the kit's sg13g2_stdcell GDS, as drawn and
mirrored (x to -x), both aligned at the lower left corner of their boundary (prBoundary). A pair whose XOR is
empty on all three layers is an equal pair: a kit cell passed off as ours, and the check fails. The closest pair
(least XOR area as a fraction of the union's, over the three layers) is reported beside the verdict."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from adept_slice.layout.rules import STDCELL, kit_path, layer

LAYERS = ("Activ", "GatPoly", "Metal1")
BOUNDARY = "prBoundary.boundary"
DBU_UM = 0.001                  # the database unit every region is brought to (1 nm, the kit's)


class XorError(RuntimeError):
    """The comparison cannot run (a cell missing, no boundary): never a pass."""


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    mirrored: bool               # the kit cell mirrored (x to -x) before the XOR
    xor_nm2: tuple               # XOR area per layer (LAYERS order), nm²
    union_nm2: tuple             # union area per layer, nm²
    empty: tuple                 # XOR empty per layer

    @property
    def equal(self) -> bool:
        """Equal: the XOR is empty on every layer."""
        return all(self.empty)

    @property
    def fraction(self) -> float:
        """XOR area over union area, summed over the layers (0 for two cells with nothing on them)."""
        u = sum(self.union_nm2)
        return sum(self.xor_nm2) / u if u else 0.0

    def __str__(self) -> str:
        return (f"{self.ours} against {self.kit}{' mirrored' if self.mirrored else ''}: XOR {self.fraction:.1%} of "
                "the union (" + ", ".join(f"{l} {x / 1e6:.3f} µm²" for l, x in zip(LAYERS, self.xor_nm2)) + ")")


@dataclass
class XorResult:
    pairs: list                  # every Pair compared
    ours: tuple                  # our cells compared
    kit: tuple                   # kit cells compared

    @property
    def equal(self) -> list:
        return [p for p in self.pairs if p.equal]

    @property
    def ok(self) -> bool:
        return bool(self.pairs) and not self.equal

    @property
    def closest(self) -> Pair | None:
        return closest(self.pairs)

    def closest_per_cell(self) -> dict:
        return {n: closest([p for p in self.pairs if p.ours == n]) for n in self.ours}

    @property
    def detail(self) -> str:
        head = (f"{len(self.ours)} cells against {len(self.kit)} kit cells, both mirrors ({len(self.pairs)} pairs, "
                f"{', '.join(LAYERS)})")
        if not self.pairs:
            return head + ": nothing compared"
        eq = self.equal
        return head + (f": {len(eq)} equal: " + "; ".join(f"{p.ours} = {p.kit}{' mirrored' if p.mirrored else ''}"
                                                            for p in eq) if eq else ": no equal pair") \
            + f"; closest: {self.closest}"


def closest(pairs: list) -> Pair | None:
    """The pair with the least XOR fraction (None for none)."""
    return min(pairs, key=lambda p: p.fraction, default=None)


def _shapes(lay, cell, name: str) -> tuple[list, object]:
    """(Region per LAYERS, boundary box) of a cell, flattened, in DBU_UM units, moved so that the lower left
    corner of its boundary is at the origin."""
    import klayout.db as db
    mag = lay.dbu / DBU_UM
    if abs(mag - round(mag)) > 1e-9 or round(mag) < 1:
        raise XorError(f"{name}: database unit {lay.dbu} µm is not a multiple of {DBU_UM} µm")
    scale = db.ICplxTrans(round(mag))

    def region(lname: str):
        li = lay.find_layer(*layer(lname))
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        return r.transformed(scale)
    bnd = region(BOUNDARY)
    if bnd.is_empty():
        raise XorError(f"{name}: no {BOUNDARY} shape")
    box = bnd.bbox()
    move = db.Trans(-box.left, -box.bottom)
    return [region(l).transformed(move).merged() for l in LAYERS], box.moved(-box.left, -box.bottom)


def _mirrored(regions: list, box) -> list:
    """x to -x, then the boundary's lower left corner back at the origin."""
    import klayout.db as db
    t = db.Trans(db.Trans.M90, box.width(), 0)
    return [r.transformed(t).merged() for r in regions]


def _read(gds: Path):
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    return lay


@lru_cache(maxsize=4)
def kit_cells(gds: Path | None = None) -> dict:
    """Every cell of the kit's standard-cell GDS: name -> (regions as drawn, regions mirrored)."""
    path = Path(gds) if gds else kit_path(*STDCELL, "gds", "sg13g2_stdcell.gds")
    if not path.is_file():
        raise XorError(f"the kit GDS {path} is missing")
    lay = _read(path)
    out = {}
    for c in lay.each_cell():
        regions, box = _shapes(lay, c, c.name)
        out[c.name] = (regions, _mirrored(regions, box))
    if not out:
        raise XorError(f"no cells in {path}")
    return out


def our_cell(gds: Path, name: str) -> list:
    """The regions of our cell `name` (the cell of that name in `gds`, flattened)."""
    lay = _read(gds)
    if not lay.has_cell(name):
        raise XorError(f"{gds} has no cell {name}")
    return _shapes(lay, lay.cell(name), name)[0]


def compare(name: str, mine: list, kit: dict) -> list:
    """Pairs of one cell of ours (its regions) with every kit cell, as drawn and mirrored."""
    out = []
    for k, versions in kit.items():
        for mirrored, theirs in zip((False, True), versions):
            xs = [a ^ b for a, b in zip(mine, theirs)]
            out.append(Pair(name, k, mirrored, tuple(x.area() for x in xs),
                            tuple((a + b).merged().area() for a, b in zip(mine, theirs)),
                            tuple(x.is_empty() for x in xs)))
    return out


def xor_cells(names: list | None = None, gds: dict | None = None, kit_gds: Path | None = None) -> XorResult:
    """Our cells (default: all, freshly drawn; `gds`: name -> a GDS holding that cell instead) against every
    kit cell."""
    from adept_slice.layout import cells
    from adept_slice.layout.build import build
    names = list(names or cells.all_cells())
    gds = dict(gds or {})
    kit = kit_cells(kit_gds)
    pairs = []
    for n in names:
        path = gds[n] if n in gds else build(n)[1]
        pairs += compare(n, our_cell(path, n), kit)
    return XorResult(pairs, tuple(names), tuple(kit))
