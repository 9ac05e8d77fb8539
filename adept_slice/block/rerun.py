"""Independent rerun of a measured block: its extracted netlist, the bench decks (stimulus and `.measure`
statements) and the kit's .spiceinit copied into one deck directory, each deck run by a fresh ngspice process
started here with nothing of the project in the measurement path, the printed values compared with the ones
the loop recorded (within 10 %)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from adept_slice.layout.rules import kit_path
from adept_slice.sim.spice import SPICEINIT

TOLERANCE = 0.10
CHECKED = {"active": ("cycle", "energy", "latency"), "sleep": ("standby", "idle")}


def make_decks(step_dir: Path, out: Path) -> list[Path]:
    """Copy the block's bench decks (build/block/<case>/<tag>/spice_*/deck.sp) and the netlist they include."""
    out.mkdir(parents=True, exist_ok=True)
    decks = []
    for d in sorted(step_dir.glob("spice_*/deck.sp")):
        text = d.read_text()
        m = re.search(r"^\.include\s+(\S+)", text, re.M)
        if not m:
            raise ValueError(f"{d}: no .include of the block netlist")
        net = Path(m.group(1))
        local = out / net.name
        if not local.is_file():
            shutil.copy(net, local)
        bench = d.parent.name
        dd = out / bench
        dd.mkdir(exist_ok=True)
        (dd / "deck.sp").write_text(text.replace(m.group(0), f".include ../{net.name}"))
        shutil.copy(kit_path(*SPICEINIT), dd / ".spiceinit")
        decks.append(dd / "deck.sp")
    if not decks:
        raise ValueError(f"no measured benches under {step_dir}")
    return decks


def run_deck(deck: Path, env: dict) -> dict[str, float]:
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True, text=True,
                       timeout=7200)
    (deck.parent / "ngspice.log").write_text(p.stdout + p.stderr)
    out = {}
    for name, val in re.findall(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)", p.stdout, re.M):
        try:
            out[name] = float(val)
        except ValueError:
            pass
    return out


def compare(recorded: dict[str, float], decks: list[Path], env: dict) -> list[tuple[str, float, float, bool]]:
    """(figure, recorded, rerun, within tolerance) for the checked figures of each deck."""
    rows = []
    for deck in decks:
        bench = deck.parent.name.removeprefix("spice_").split("_")[0]
        got = run_deck(deck, env)
        for k in CHECKED.get(bench, ()):
            key = f"{bench}.{k}"
            if key not in recorded:
                continue
            a, b = recorded[key], got.get(k)
            ok = b is not None and abs(b - a) <= TOLERANCE * abs(a)
            rows.append((key, a, b, ok))
    return rows
