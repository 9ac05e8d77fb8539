"""Faults planted in copies, never in the product, and the checks that run on them: post-edits of a drawn cell
(remove, relabel, trim, cut_x, the rail faults), and fault files (unified diffs of the package's sources whose
first line says they are a deliberate test bug) applied to a copy of the package, from which a function runs in
a separate Python process (run_patched; draw_patched draws a cell that way)."""
from __future__ import annotations

import os
import pickle
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import Callable

import gdstk

from adept_slice.layout.build import BUILD, write_gds
from adept_slice.layout.draw import NM, Canvas
from adept_slice.layout.rules import layer
from adept_slice.spec import SPEC
from adept_slice.verify.kit import DrcResult, LvsResult, run_drc, run_lvs


def remove(d: Canvas, lname: str, select: Callable[[gdstk.Polygon], bool]) -> int:
    """Remove the polygons of one layer that `select` picks; returns how many went."""
    lay, dt = layer(lname)
    gone = [p for p in d.cell.polygons if p.layer == lay and p.datatype == dt and select(p)]
    d.cell.remove(*gone)
    return len(gone)


def relabel(d: Canvas, old: str, new: str) -> int:
    hits = [l for l in d.cell.labels if l.text == old]
    for l in hits:
        l.text = new
    return len(hits)


def trim(d: Canvas, lname: str, select: Callable[[gdstk.Polygon], bool], dy0: int = 0, dy1: int = 0) -> int:
    """Move the bottom/top edges of the picked rectangles by dy0/dy1 nm (positive = inwards)."""
    lay, dt = layer(lname)
    picked = [p for p in d.cell.polygons if p.layer == lay and p.datatype == dt and select(p)]
    for p in picked:
        (x0, y0), (x1, y1) = p.bounding_box()
        d.cell.remove(p)
        d.cell.add(gdstk.rectangle((x0, y0 + dy0 * NM), (x1, y1 - dy1 * NM), layer=lay, datatype=dt))
    return len(picked)


def cut_x(d: Canvas, lname: str, select: Callable[[gdstk.Polygon], bool], x: int, gap: int) -> int:
    """Cut the picked polygons of one layer by a vertical gap `gap` nm wide centred on x: an open."""
    lay, dt = layer(lname)
    picked = [p for p in d.cell.polygons if p.layer == lay and p.datatype == dt and select(p)]
    (bx0, by0), (bx1, by1) = d.cell.bounding_box()
    slot = gdstk.rectangle(((x - gap / 2) * NM, by0 - 1), ((x + gap / 2) * NM, by1 + 1))
    for p in picked:
        d.cell.remove(p)
        for q in gdstk.boolean(p, slot, "not", layer=lay, datatype=dt):
            d.cell.add(q)
    return len(picked)


def bbox_nm(p: gdstk.Polygon) -> tuple[int, int, int, int]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(int(round(v / NM)) for v in (x0, y0, x1, y1))


def fault_dir(tag: str) -> Path:
    return BUILD / "faults" / tag


def drc_of(d: Canvas, tag: str) -> DrcResult:
    gds = write_gds(fault_dir(tag) / f"{d.name}.gds", d.cell)
    return run_drc(gds, d.name, fault_dir(tag) / "drc")


def lvs_of(d: Canvas, cdl: Path, tag: str) -> LvsResult:
    gds = write_gds(fault_dir(tag) / f"{d.name}.gds", d.cell)
    return run_lvs(gds, cdl, d.name, fault_dir(tag) / "lvs")


def lvs_gds(gds: Path, cdl: Path, top: str, tag: str) -> LvsResult:
    """LVS of a drawn fault's GDS (top cell `top`) against `cdl`, run under build/faults/<tag>/lvs."""
    return run_lvs(Path(gds), cdl, top, fault_dir(tag) / "lvs")


# -- fault files: a deliberate bug in a copy of the package's sources ------------------------------------------
PACKAGE = Path(__file__).resolve().parents[1]           # the adept_slice package the copy is made of
FAULT_HEAD = "Deliberate test bug"                      # how every fault file begins

_RUN = """import pickle, sys
from importlib import import_module
from pathlib import Path
src = Path(sys.argv[1]).resolve()
import adept_slice
if Path(adept_slice.__file__).resolve().parent != src / "adept_slice":
    sys.exit(f"adept_slice imported from {adept_slice.__file__}, not from the patched copy in {src}")
module, _, name = sys.argv[2].partition(":")
args, kwargs = pickle.loads(Path(sys.argv[3]).read_bytes())
result = getattr(import_module(module), name)(*args, **kwargs)
Path(sys.argv[4]).write_bytes(pickle.dumps(result))
"""


def fault_targets(patch: Path) -> list[str]:
    """The package files a fault file changes. Raises ValueError unless it begins with FAULT_HEAD, changes a file
    and names only files of the adept_slice package (in every file header of its diff part)."""
    text = Path(patch).read_text()
    if not text.startswith(FAULT_HEAD):
        raise ValueError(f"{patch}: a fault file begins with '{FAULT_HEAD}'")
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if not targets:
        raise ValueError(f"{patch}: no file changed")
    named = (targets + re.findall(r"^--- a/(\S+)", text, re.M)
             + re.findall(r"^(?:rename|copy) (?:from|to) (\S+)", text, re.M)
             + [f for pair in re.findall(r"^diff --git a/(\S+) b/(\S+)", text, re.M) for f in pair])
    outside = sorted({t for t in named if not t.startswith("adept_slice/") or ".." in Path(t).parts})
    if outside:
        raise ValueError(f"{patch}: changes files outside the adept_slice package: {', '.join(outside)}")
    return targets


def apply_patch(patch: Path, root: Path, what: str = "") -> None:
    """git apply of a patch written against the project, in `root`, a copy of (part of) it that is no repository:
    GIT_CEILING_DIRECTORIES keeps git from finding one above the copy. RuntimeError when it does not apply."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
    env["GIT_CEILING_DIRECTORIES"] = str(Path(root).resolve().parent)
    p = subprocess.run(["git", "apply", "--verbose", str(Path(patch).resolve())], cwd=root, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{patch} does not apply to {what or root}: {p.stderr.strip()}")


def run_patched(patch: Path, target: str, args: tuple = (), kwargs: dict | None = None, work: Path | None = None,
                timeout: float = 600):
    """Apply the fault file `patch` to a copy of the adept_slice package and call `target` ("module:function",
    e.g. "adept_slice.sim.sequencer:chain") with `args` and `kwargs` in a separate Python process that imports
    the package from that copy (the specification stays the product's); returns what it returned. Arguments
    and result cross the process boundary pickled. The copy goes into `work` (a temporary folder, removed
    afterwards, when None). The refusals of fault_targets raise ValueError; a fault file that does not apply, or
    changes nothing, raises RuntimeError, as does the call failing in the copy."""
    targets = fault_targets(patch)
    with tempfile.TemporaryDirectory(prefix="adept_fault_") as tmp:
        src = Path(work or tmp).resolve() / f"src_{Path(patch).stem}"
        if src.exists():
            shutil.rmtree(src)
        shutil.copytree(PACKAGE, src / "adept_slice", ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        apply_patch(patch, src, f"a copy of {PACKAGE}")
        env = dict(os.environ)
        same = [t for t in targets if (src / t).read_bytes() == (PACKAGE.parent / t).read_bytes()]
        if same:
            raise RuntimeError(f"{patch} left {', '.join(same)} unchanged in the copy")
        call, res = Path(tmp) / "call.pickle", Path(tmp) / "result.pickle"
        call.write_bytes(pickle.dumps((tuple(args), dict(kwargs or {}))))
        env["PYTHONPATH"] = os.pathsep.join([str(src)] + [v for v in [os.environ.get("PYTHONPATH")] if v])
        env["ADEPT_SLICE_SPEC"] = str(SPEC)                # the copy has no spec/ beside it: the product's
        p = subprocess.run([sys.executable, "-c", _RUN, str(src), target, str(call), str(res)], cwd=src, env=env,
                           capture_output=True, text=True, timeout=timeout)
        if p.returncode != 0 or not res.is_file():
            raise RuntimeError(f"{target} from a copy patched with {patch}: exit {p.returncode}\n"
                               f"{p.stderr[-2000:]}")
        return pickle.loads(res.read_bytes())


def draw_cell(cell: str, out: Path) -> Path:
    """Draw the registered cell `cell` and write its GDS to `out` (top cell `cell`): what draw_patched runs in the
    patched copy."""
    from adept_slice.layout import cells
    return write_gds(Path(out), cells.get(cell).build().cell)


def draw_patched(patch: Path, cell: str, out: Path, work: Path | None = None) -> Path:
    """Apply the fault file `patch` to a copy of the adept_slice package, draw `cell` from that copy in a
    separate Python process (run_patched) and write its GDS to `out` (top cell `cell`). The copy goes into
    `work` (a temporary folder, removed afterwards, when None). A fault file that does not begin with FAULT_HEAD,
    has no diff part or names a file outside the package raises ValueError (fault_targets); one that does not
    apply, or changes nothing, RuntimeError."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    got = Path(run_patched(patch, "adept_slice.verify.faults:draw_cell", (cell, str(out)), work=work))
    if got.resolve() != out or not out.is_file():
        raise RuntimeError(f"{cell} from a copy patched with {patch}: no GDS at {out}")
    return out


def clip_x(d: Canvas, x1: int, name: str) -> Canvas:
    """A copy of the drawing cut at x = x1 (everything right of it dropped, prBoundary included):
    a cell narrowed below its drawn width."""
    out = Canvas(name, check_grid=False)
    out.width, out.height = x1, getattr(d, "height", 0)
    out.pins = {}
    (bx0, by0), (bx1, by1) = d.cell.bounding_box()
    window = gdstk.rectangle((bx0 - 1, by0 - 1), (x1 * NM, by1 + 1))
    for p in d.cell.polygons:
        for q in gdstk.boolean(p, window, "and", layer=p.layer, datatype=p.datatype):
            out.cell.add(q)
    for l in d.cell.labels:
        if l.origin[0] <= x1 * NM:
            out.cell.add(l.copy())
    return out


# -- rails: opens and shorts planted in any rail of any cell -------------------------------------------------
def cut_rail(d: Canvas, y: int) -> int:
    """Cut the Metal1 rail centred on y (0 or the cell height) with the tap diffusion under it, across the
    cell's middle: between the two of the rail's contacts nearest the middle, so the pieces keep the minimum
    diffusion area; contacts too close to the cut go with it (the header slices' taps are dense). Returns the
    cut's x."""
    from adept_slice.layout.rules import rules
    r = rules()
    on_rail = lambda p: bbox_nm(p)[1] <= y <= bbox_nm(p)[3]     # every piece of a rail drawn in parts
    on_tap = lambda b: b[1] <= y + 300 and b[3] >= y - 300
    cont = layer("Cont")
    conts = sorted(b for b in (bbox_nm(p) for p in d.cell.polygons if (p.layer, p.datatype) == cont) if on_tap(b))
    edges = [0] + [v for b in conts for v in (b[0], b[2])] + [d.width]
    lo, hi = min(zip(edges[::2], edges[1::2]), key=lambda ab: abs(ab[0] + ab[1] - d.width))
    gap, keep = max(r["M1_b"], r["Act_b"]), 2 * r["Cnt_c"]
    x = (lo + hi) // 2 // 5 * 5
    remove(d, "Cont", lambda p: on_tap(bbox_nm(p)) and bbox_nm(p)[0] < x + gap // 2 + keep
           and bbox_nm(p)[2] > x - gap // 2 - keep)
    if cut_x(d, "Metal1", on_rail, x, gap) < 1:
        raise ValueError(f"{d.name}: no Metal1 rail at y = {y}")
    cut_x(d, "Metal1.pin", on_rail, x, gap)
    cut_x(d, "Activ", on_rail, x, gap)
    return x


def short_rails(d: Canvas) -> None:
    """A Metal1 bar from the bottom rail to the top rail, centred on the left side (x = 0), where no other
    Metal1 of the cell reaches (the side margin): the two rails shorted, and nothing else."""
    from adept_slice.layout.rules import rules
    w = rules()["M1_a"]
    d.rect("Metal1", -w // 2, 0, w - w // 2, d.height)


def short_rail_to_strap(d: Canvas, y: int) -> str | None:
    """A Via1/Via2 stack from the Metal1 rail centred on y onto the cell's Metal3 strap (true VDD of a header-row
    cell, true VSS of a footer-row one), just inside the cell edge. Returns the strap's net, None without one."""
    from adept_slice.layout.draw import via_stack
    from adept_slice.layout.rules import frame, rules
    straps = [(n, b) for n, shapes in d.pins.items() for m, b in shapes if m == "Metal3"]
    if not straps:
        return None
    net, b = straps[0]
    r, fr = rules(), frame()
    inset = r["V1_a"] // 2 + r["V1_c1"]                   # the via's bottom landing stays on the rail
    yv = inset if y == 0 else y - inset
    yv -= yv % fr.grid
    via_stack(d, b.cx - b.cx % fr.grid, yv, top="Metal3")
    return net
