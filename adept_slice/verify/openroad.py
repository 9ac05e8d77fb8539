"""Check that OpenROAD reads our LEF together with the kit's tech and cell LEF (which defines CoreSite)."""
from __future__ import annotations

import subprocess
import tempfile
from pathlib import Path

from adept_slice.layout.rules import STDCELL, kit_path


def read_lef(lef: Path) -> tuple[bool, str]:
    tech = kit_path(*STDCELL, "lef", "sg13g2_tech.lef")
    kit = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef")     # defines SITE CoreSite, as in a real block
    with tempfile.TemporaryDirectory() as tmp:
        tcl = Path(tmp) / "read.tcl"
        tcl.write_text(f"read_lef {tech}\nread_lef {kit}\nread_lef {Path(lef).resolve()}\n"
                       "foreach lib [[ord::get_db] getLibs] {\n"
                       "  if {[$lib getName] ne \"sg13g2_stdcell\"} {\n"
                       "    foreach m [$lib getMasters] { puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] "
                       "[[$m getSite] getName]\" }\n  }\n"
                       "}\nexit\n")
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if l.startswith("[ERROR") or l.startswith("[WARNING")]
    return p.returncode == 0 and not bad, out
