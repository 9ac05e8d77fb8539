"""CDL netlists: read subcircuits (ours and the kit's) and write flattened netlists for composed layouts."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from adept_slice.layout.rules import STDCELL, kit_path


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[list[str]]       # M lines as tokens: name d g s b model params...
    pininfo: list[tuple[str, str]] | None = None   # (pin, direction letter I/O/B) from *.PININFO; None without one


PININFO = "*.PININFO"


def _pininfo(name: str, line: str) -> list[tuple[str, str]]:
    """The entries of one *.PININFO line (NAME:I, NAME:O or NAME:B); anything else is an error."""
    out = []
    for t in line.split()[1:]:
        pin, sep, d = t.rpartition(":")
        if not sep or not pin or d.upper() not in ("I", "O", "B"):
            raise ValueError(f"{name}: unparsed {PININFO} entry {t!r}")
        out.append((pin, d.upper()))
    return out


def parse(text: str) -> dict[str, Subckt]:
    """Subcircuits by name: ports of the .SUBCKT line, M lines, and the *.PININFO entries inside the subcircuit.
    A subcircuit defined twice, an unparsed *.PININFO entry or an X line is an error."""
    out, cur = {}, None
    lines = []
    for raw in text.splitlines():          # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        s = line.strip()
        if cur is not None and s.upper().startswith(PININFO):
            cur.pininfo = (cur.pininfo or []) + _pininfo(cur.name, s)
            continue
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if len(tok) < 2:
                raise ValueError(f".SUBCKT line without a name: {s!r}")
            if tok[1] in out:
                raise ValueError(f"{tok[1]}: .SUBCKT defined twice")
            cur = Subckt(tok[1], tok[2:], [])
            out[cur.name] = cur
        elif head == ".ENDS":
            cur = None
        elif cur is not None and head.startswith("M"):
            cur.devices.append(tok)
        elif cur is not None and head.startswith("X"):
            raise ValueError(f"{cur.name}: hierarchical CDL is not flattened here ({tok[0]})")
    return out


@lru_cache(maxsize=None)
def kit_cells() -> dict[str, Subckt]:
    return parse(kit_path(*STDCELL, "cdl", "sg13g2_stdcell.cdl").read_text())


def ours(name: str, cdl: Path | None = None) -> Subckt:
    """Our cell's subcircuit from its committed CDL (cdl/CELL.cdl), or from the file `cdl`."""
    from adept_slice.layout import cells
    path = Path(cdl) if cdl is not None else cells.get(name).cdl
    subs = parse(path.read_text())
    if name not in subs:
        raise ValueError(f"no .SUBCKT {name} in {path}")
    return subs[name]


def subckt(name: str) -> Subckt:
    return kit_cells()[name] if name.startswith("sg13g2_") else ours(name)


def flatten(top: str, ports: list[str], instances: list[tuple[str, str, dict[str, str]]],
            subs: dict[str, Subckt] | None = None) -> str:
    """instances: (instance name, cell, {port: net}); unmapped ports become <instance>_<port>,
    internal nets <instance>_<net>. subs: subcircuits to use instead of the committed ones (a schematic
    checked from another file)."""
    lines = [f"* flattened netlist of {top}, written by adept_slice.cdl", f".SUBCKT {top} {' '.join(ports)}"]
    for inst, cell, pmap in instances:
        sc = (subs or {}).get(cell) or subckt(cell)
        for dev in sc.devices:
            nets = []
            for n in dev[1:5]:
                if n in sc.ports:
                    nets.append(pmap.get(n, f"{inst}_{n}"))
                else:
                    nets.append(f"{inst}_{n}")
            lines.append(" ".join([f"{dev[0]}_{inst}"] + nets + dev[5:]))
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


ALWAYS_ON = ("VDD", "VSS")          # true supply and ground: kept through a sleep
SWITCHED = ("VDDV", "VSSV")         # the virtual rails a header or footer switches off


def _channel_reach(sc: Subckt, net: str) -> set[str]:
    """The supply nets reached from `net` through device channels (source and drain, through internal nodes;
    not on through a supply or a port, which is judged on its own)."""
    supplies = set(ALWAYS_ON + SWITCHED)
    seen, todo, reached = {net}, [net], set()
    while todo:
        n = todo.pop()
        for dev in sc.devices:
            d, s = dev[1], dev[3]
            for a, b in ((d, s), (s, d)):
                if a != n:
                    continue
                if b in supplies:
                    reached.add(b)
                elif b not in sc.ports and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return reached


def output_supplies(name: str, pin: str, sc: Subckt | None = None) -> set[str]:
    """The supply nets whose devices can drive output `pin` of our cell `name` (traced in its CDL, or in `sc`:
    the rails its pull-up and pull-down networks and any pass device reach)."""
    sc = sc or ours(name)
    if pin not in sc.ports:
        raise ValueError(f"{name} has no pin {pin} (pins: {', '.join(sc.ports)})")
    return _channel_reach(sc, pin)


def device_nets(sc: Subckt) -> set[str]:
    """Every net a device of the subcircuit touches (drain, gate, source, bulk)."""
    return {n for dev in sc.devices for n in dev[1:5]}


def on_switched_rail(sc: Subckt) -> bool:
    """Whether any device of the subcircuit has its source or drain on a virtual rail (VDDV, VSSV)."""
    return any(n in SWITCHED for dev in sc.devices for n in (dev[1], dev[3]))
