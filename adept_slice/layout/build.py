"""Build cells into build/<cell>/: GDS (deterministic bytes), LEF. Rebuilt only when sources change."""
from __future__ import annotations

import datetime
import hashlib
import os
import threading
from pathlib import Path

import gdstk

from adept_slice.layout import cells
from adept_slice.layout.draw import Drawing
from adept_slice.paths import BUILD
STAMP = datetime.datetime(2026, 1, 1)     # fixed GDS timestamp: same drawing, same bytes, same hash


def cell_dir(name: str) -> Path:
    p = BUILD / name
    p.mkdir(parents=True, exist_ok=True)
    return p


def write_gds(path: Path, *cells_: gdstk.Cell) -> Path:
    lib = gdstk.Library("adept_slice", unit=1e-6, precision=1e-9)
    seen = set()
    for c in cells_:
        for dep in [c] + list(c.dependencies(True)):
            if dep.name not in seen:
                seen.add(dep.name)
                lib.add(dep)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.{os.getpid()}.{threading.get_ident()}.gds")
    lib.write_gds(str(tmp), timestamp=STAMP)
    tmp.replace(path)
    return path


def build(name: str, **overrides) -> tuple[Drawing, Path]:
    """Draw a registered cell and write build/<name>/<name>.gds. Overrides make a variant (kept apart)."""
    spec = cells.get(name)
    d = spec.build(**overrides)
    out = cell_dir(name) / f"{name}.gds"
    if overrides:
        tag = hashlib.sha256(repr(sorted(overrides.items())).encode()).hexdigest()[:8]
        out = cell_dir(name) / f"{name}_{tag}.gds"
    write_gds(out, d.cell)
    return d, out


def digest(*paths: Path, extra: str = "") -> str:
    h = hashlib.sha256(extra.encode())
    for p in paths:
        h.update(Path(p).read_bytes())
    return h.hexdigest()
