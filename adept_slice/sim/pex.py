"""Parasitic extraction with Magic into an ngspice netlist of kit device subcircuits. Cached by GDS digest."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from adept_slice.layout.build import digest
from adept_slice.layout.rules import kit_path
from adept_slice.verify.kit import RunLock, kit_env

MAGICRC = ("libs.tech", "magic", "ihp-sg13g2.magicrc")

SCRIPT = """gds read {gds}
load {top}
extract do capacitance
extract do coupling
{res}extract all
{resist}ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
{resist_on}ext2spice -o {out}
quit -noprompt
"""


def extract(gds: Path, top: str, out_dir: Path, mode: str = "rc") -> Path:
    """mode 'cc' (capacitance with coupling) or 'rc' (plus extresist). Returns the .spice path.
    One extraction at a time per output directory: parallel tests (char and equiv) ask for the same cell."""
    if mode not in ("cc", "rc"):
        raise ValueError(f"extraction mode must be cc or rc, not {mode!r}")
    with RunLock(Path(out_dir) / f"magic_{mode}"):
        return _extract(Path(gds).resolve(), top, Path(out_dir), mode)


def _extract(gds: Path, top: str, out_dir: Path, mode: str) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{top}_{mode}.spice"
    key = digest(gds, extra=f"pex|{top}|{mode}|1")
    stamp = out_dir / f"{top}_{mode}.key"
    if out.is_file() and stamp.is_file() and stamp.read_text() == key:
        return out
    work = out_dir / f"magic_{mode}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    rc = mode == "rc"
    (work / "x.tcl").write_text(SCRIPT.format(
        gds=gds, top=top, out=out.name,
        res="extract do resistance\n" if rc else "",
        resist="extresist tolerance 10\nextresist all\n" if rc else "",
        resist_on="ext2spice extresist on\n" if rc else ""))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit_path(*MAGICRC)), "x.tcl"],
                       cwd=work, env=kit_env(), capture_output=True, text=True, timeout=600)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    made = work / out.name
    if not made.is_file() or ".subckt" not in made.read_text():
        raise RuntimeError(f"Magic extraction of {top} failed; see {work}/magic.log")
    shutil.copy(made, out)
    stamp.write_text(key)
    return out


def ports(spice: Path, top: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", Path(spice).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{spice} has no subckt {top}")
    return m.group(1).split()


def instance(spice: Path, top: str, inst: str, nets: dict[str, str]) -> str:
    """An X line binding the extracted subckt's ports by name (Magic's port order differs from the CDL)."""
    pl = ports(spice, top)
    missing = [p for p in pl if p not in nets]
    if missing:
        raise ValueError(f"no net given for port(s) {missing} of extracted {top}")
    return f"X{inst} " + " ".join(nets[p] for p in pl) + f" {top}"
