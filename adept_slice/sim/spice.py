"""ngspice in batch with the kit's PSP models: corners, decks, and results read back as numbers."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import threading
import time
from functools import lru_cache
from pathlib import Path

from adept_slice import spec
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.spec import Corner
from adept_slice.verify.kit import kit_env

SPICEINIT = ("libs.tech", "ngspice", ".spiceinit")


# Corners come from the specification (spec/targets.toml): the kit's six Liberty corners (key -> Corner; the
# Liberty file of a corner is adept_slice_<name>.lib) and the device-only corners of the switch and cell studies.
KIT_CORNERS = spec.kit_corners()
CORNERS = spec.device_corners()
# the 1.2 V family (the design voltage): what the comparison reports (kit compare, arbitration, pg cells) run at
LIB_CORNERS = {k: c for k, c in KIT_CORNERS.items() if c.family == 1.2}


def header(c: Corner) -> str:
    """Model libraries for lv and hv MOS at the corner, and its temperature."""
    return (f".lib cornerMOSlv.lib {c.lib}\n.lib cornerMOShv.lib {c.lib}\n"
            f".temp {c.temp:g}\n.option gmin=1e-15\n")


def spiceinit(work: Path) -> None:
    """The kit's .spiceinit beside a deck, plus one line of ours: one OpenMP thread. Parallelism is across runs,
    one thread a run: with the default two threads each and more threads than cores, a spinning helper thread
    per process starved the others (six runs on six cores took 40x as long as one)."""
    text = kit_path(*SPICEINIT).read_text()
    (Path(work) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


class SpiceError(RuntimeError):
    pass


class Slots:
    """Cores for ngspice: a run takes one when it starts and gives it back when it ends; no more runs than slots
    ever run at once, however the callers nest their thread pools (the characterisation runs cells, corners and
    arcs side by side)."""

    def __init__(self, n: int):
        self.free = max(1, n)
        self.cv = threading.Condition()

    def take(self) -> None:
        with self.cv:
            while self.free < 1:
                self.cv.wait()
            self.free -= 1

    def give(self) -> None:
        with self.cv:
            self.free += 1
            self.cv.notify_all()


_SLOTS = Slots(os.cpu_count() or 2)


def set_parallel(n: int) -> None:
    """How many ngspice runs may run at once (the CLI's -j); call before any run starts."""
    global _SLOTS
    _SLOTS = Slots(n)


RESULT = re.compile(r"^RESULT[ \t]+(\S+)[ \t]+(\S+)", re.M)   # one line each: an empty value is no value


def run(deck: str, keep: Path | None = None, timeout: int = 600, strict: bool = True,
        seconds: list | None = None) -> dict[str, float]:
    """Run a deck; its .control block prints 'RESULT name value' lines, returned as a dict.
    strict=False keeps what was measured where some measurements are expected to fail.
    seconds: a list that gets the ngspice run's own duration (the time it held a slot, not the wait for one)."""
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(keep) if keep else Path(tmp)
        work.mkdir(parents=True, exist_ok=True)
        (work / "deck.sp").write_text(deck)
        _SLOTS.take()
        try:
            spiceinit(work)
            env = dict(kit_env(), OMP_WAIT_POLICY="PASSIVE")
            t0 = time.monotonic()
            p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True,
                               text=True, timeout=timeout)
            if seconds is not None:
                seconds.append(time.monotonic() - t0)
        finally:
            _SLOTS.give()
        out = p.stdout + p.stderr
        if keep:
            (work / "ngspice.log").write_text(out)
    res = {}
    for name, val in RESULT.findall(out):
        try:
            res[name] = float(val)
        except ValueError:
            if not strict:
                continue
            raise SpiceError(f"measurement {name} failed ({val}); ngspice said:\n{out[-2000:]}") from None
    if (strict and p.returncode != 0) or not res:
        raise SpiceError(f"ngspice exit {p.returncode}, {len(res)} results:\n{out[-3000:]}")
    return res


def bench_nets(logic) -> dict[str, str]:
    """Port -> net of a cell bench: inputs and Z by their lower-case names; VDDV and (always-on cells) true VDD
    both on the one supply source `vvdd` (the cell awake), VSS and (footer-row cells) VSSV on ground."""
    nets = {p: p.lower() for p in logic.inputs}
    nets.update({a.name: out_net(logic, a.name) for a in logic.aux})
    nets.update({logic.output: "z", "VDDV": "vddv", "VDD": "vddv", "VSS": "0", "VSSV": "0"})
    return nets


def out_net(logic, out: str) -> str:
    """The bench net of an output: z for the main one, o_<name> for the others (a bare 'le' is an operator
    in ngspice's expressions)."""
    return "z" if out == logic.output else f"o_{out.lower()}"


REF_LOAD = spec.value("reference_load")      # the reference load: `count` inputs of a kit cell on each output
FANOUT = REF_LOAD["count"]


@lru_cache(maxsize=None)
def kit_inv_cap() -> float:
    """Input capacitance (pF) of the reference load's cell and pin, from the kit Liberty of its corner."""
    lib = KIT_CORNERS[REF_LOAD["corner"]].name
    text = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{lib}.lib").read_text()
    cell = text[text.index(f"cell ({REF_LOAD['cell']})"):]
    m = re.search(rf"pin \({REF_LOAD['pin']}\)\s*\{{[^}}]*?capacitance : ([\d.]+)", cell, re.S)
    return float(m.group(1))


def load_pf() -> float:
    """The reference load on an output (pF): FANOUT times the reference cell's input capacitance."""
    return FANOUT * kit_inv_cap()


@lru_cache(maxsize=None)
def _kit_subckt(cell: str) -> tuple[list[str], tuple[str, ...]]:
    """(device lines, ports) of a kit cell's schematic in the kit's SPICE netlist."""
    text = kit_path(*STDCELL, "spice", "sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no cell {cell} in the kit's SPICE netlist")
    return [l for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")], tuple(m.group(1).split())


def kit_cell_flat(cell: str, inst: str, nets: dict[str, str]) -> list[str]:
    """A kit cell's schematic devices written into a deck as they are (the kit's netlist, flattened: an
    extracted block defines its own subcircuits of the kit's cell names, with other port orders), its ports on
    `nets` (port -> net) and its inner nets prefixed by the instance name."""
    body, ports = _kit_subckt(cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{cell}: ports not connected: {missing}")
    out = []
    for line in body:
        f = line.split()                  # X<name> d g s b model params: the kit's MOS are four-terminal
        conn = [nets.get(x, f"{inst}_{x}") for x in f[1:5]]
        out.append(" ".join([f"{f[0]}{inst}", *conn, *f[5:]]))
    return out
