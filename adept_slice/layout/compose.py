"""Compose our cells with kit cells (read from the kit GDS as neighbours) into test layouts."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from adept_slice.layout.rules import STDCELL, frame, kit_path

KIT_GDS = STDCELL + ("gds", "sg13g2_stdcell.gds")


def _boundary(ly: db.Layout, c: db.Cell) -> db.Box:
    li = ly.find_layer(189, 4)
    if li is None:
        return c.bbox()
    return c.bbox(li) if not c.bbox(li).empty() else c.bbox()


class Composer:
    """A layout holding the kit library and our cells; rows of instances in the kit's N/FS style."""

    def __init__(self, top: str):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.read(str(kit_path(*KIT_GDS)))
        self.top = self.ly.create_cell(top)
        self.placed: list[tuple[str, int, int]] = []     # (cell, row, x) of every instance
        self.mirrored: list[bool] = []                    # beside placed: mirrored about its vertical axis

    def load(self, gds: Path, name: str) -> db.Cell:
        c = self.ly.cell(name)
        if c is not None:
            return c
        other = db.Layout()
        other.read(str(gds))
        src = other.cell(name)
        c = self.ly.create_cell(name)
        c.copy_tree(src)
        return c

    def width(self, name: str) -> int:
        return _boundary(self.ly, self.ly.cell(name)).width()

    def row(self, names: list[str | tuple[str, bool]], x0: int, row: int) -> int:
        """Place cells left to right starting at x0 in row number `row` (odd rows flipped, FS).
        An entry (name, True) is mirrored about its vertical axis. Returns the end x."""
        h = frame().row_height
        x = x0
        for e in names:
            name, mirror = (e, False) if isinstance(e, str) else e
            c = self.ly.cell(name)
            if c is None:
                raise KeyError(f"cell {name} not loaded")
            w = self.width(name)
            flipped = row % 2 != 0
            if flipped and mirror:
                t = db.Trans(db.Trans.R180, x + w, (row + 1) * h)
            elif flipped:
                t = db.Trans(db.Trans.M0, x, (row + 1) * h)
            elif mirror:
                t = db.Trans(db.Trans.M90, x + w, row * h)
            else:
                t = db.Trans(db.Trans.R0, x, row * h)
            self.top.insert(db.CellInstArray(c.cell_index(), t))
            self.placed.append((name, row, x))
            self.mirrored.append(mirror)
            x += w
        return x

    def fill_row(self, width: int, row: int, x0: int = 0, pattern=("sg13g2_inv_1", "sg13g2_fill_1")) -> None:
        """A row of kit cells covering x0..x0+width: the pattern repeated, padded with fill cells."""
        names, x = [], 0
        i = 0
        while True:
            n = pattern[i % len(pattern)]
            w = self.width(n)
            if x + w > width:
                break
            names.append(n)
            x += w
            i += 1
        while x < width:
            for f in ("sg13g2_fill_2", "sg13g2_fill_1"):
                if x + self.width(f) <= width:
                    names.append(f)
                    x += self.width(f)
                    break
            else:
                names.append("sg13g2_fill_1")     # a row over an off-site width (fault tests) overhangs it
                x += self.width("sg13g2_fill_1")
        self.row(names, x0, row)

    def write(self, path: Path) -> Path:
        """Write only the top cell and what it uses."""
        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = False          # the same layout, the same bytes: DRC results cache on them
        opt.select_cell(self.top.cell_index())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(path), opt)
        return path
