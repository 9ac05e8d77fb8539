"""A release tarball of the views (LEF, Liberty, Verilog, CDL, datasheets, GDS built fresh), refused while
reports/unmet.md lists a target not met or an item not built."""
from __future__ import annotations

import tarfile
from pathlib import Path

import gdstk

from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.paths import BUILD, CDL_DIR, DOCS, LEF, LIB_DIR, REPORTS, ROOT, VERILOG

UNMET = REPORTS / "unmet.md"


class ReleaseRefused(RuntimeError):
    def __init__(self, rows: list[str]):
        super().__init__(f"{len(rows)} row(s) not met or not built in {UNMET.name}:\n" + "\n".join(rows))
        self.rows = rows


def unmet_rows(path: Path = UNMET) -> list[str]:
    """The body rows of every Markdown table in the file (headers and separators excluded)."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the list of unmet figures must exist (empty tables = none)")
    rows, in_table = [], False
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s.startswith("|"):
            in_table = False
            continue
        if set(s) <= set("|-: "):
            in_table = True
        elif in_table:
            rows.append(s)
    return rows


def release(out: Path | None = None, unmet: Path = UNMET, version: str = "0.1.0") -> Path:
    rows = unmet_rows(unmet)
    if rows:
        raise ReleaseRefused(rows)
    lib = gdstk.Library("adept_slice")
    for n in cells.all_cells():
        lib.add(build(n)[0].cell)
    gds = BUILD / "release" / "adept_slice.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    out = out or BUILD / "release" / f"adept_slice-{version}.tar.gz"
    # the blackbox Verilog and the datasheet pictures exist once `adept-slice views` has run with this version
    from adept_slice.views.verilog import VERILOG_BLACKBOX
    extra = [p for p in (VERILOG_BLACKBOX,) if p.is_file()] + sorted((DOCS / "img").glob("*.png"))
    members = [LEF, VERILOG, *sorted(LIB_DIR.glob("*.lib")), *sorted(CDL_DIR.glob("*.cdl")), *sorted(DOCS.glob("*.md")),
               *extra]
    with tarfile.open(out, "w:gz") as tar:
        for m in members:
            tar.add(m, arcname=f"adept_slice-{version}/{m.relative_to(ROOT)}")
        tar.add(gds, arcname=f"adept_slice-{version}/gds/adept_slice.gds")
    return out
