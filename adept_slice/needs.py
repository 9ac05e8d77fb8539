"""What a command needs installed: the IHP kit, the ORFS flow, the tools on PATH and the kit's Python. Checked
before a command starts, so that a missing one is one line (exit 2) and nothing is written; shared by all stages."""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class NotInstalled(FileNotFoundError):
    """The kit, the flow or a tool is not where the environment says (the message is the whole story)."""


def kit_python() -> str:
    return os.environ.get("ADEPT_KIT_PYTHON", "/opt/eda/bin/python")


def kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise NotInstalled(f"IHP SG13G2 kit not found at {kit} (set PDK_ROOT to the directory holding ihp-sg13g2)")
    return kit


def _flow() -> Path:
    plat = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    if not plat.is_dir():
        raise NotInstalled(f"ORFS platform ihp-sg13g2 not found at {plat} (set FLOW_HOME to the ORFS flow directory)")
    return plat


def require(tools: tuple[str, ...] = (), kit: bool = True, flow: bool = True) -> None:
    """Raise NotInstalled naming the first thing missing: the kit (PDK_ROOT), the ORFS platform (FLOW_HOME; the
    cells' frame reads its router tracks), each tool on PATH, and 'kit-python' (the interpreter that runs the kit's
    run_drc.py and run_lvs.py, ADEPT_KIT_PYTHON)."""
    if kit:
        kit_dir()
    if flow:
        _flow()
    for t in tools:
        if t == "kit-python":
            exe = kit_python()
            if not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
                raise NotInstalled(f"the kit's Python {exe} not found (set ADEPT_KIT_PYTHON to an interpreter "
                                   "with the klayout module)")
        elif shutil.which(t) is None:
            raise NotInstalled(f"{t} not found on PATH")
