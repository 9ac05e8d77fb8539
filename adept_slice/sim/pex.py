"""Parasitic extraction with Magic into an ngspice netlist of kit device subcircuits. Cached by GDS digest.

Mode `rc` holds each capacitance once. Magic's `extresist` adds every coupling capacitance of a net a second time,
from the net's resistor nodes to the substrate, and `ext2spice` keeps the coupling as well where a resistor node
keeps the net's name (Magic, issue "extresist converts coupling capacitance to substrate capacitance and can
double-count preserved coupling caps"). So the `rc` netlist takes its resistors and devices from the resistance
extraction and, for every pair of nets, the capacitance of the capacitance-and-coupling extraction of the same
GDS (`reconcile`): the pair's capacitors in the resistance extraction scaled to that total (keeping their spread
over the resistor nodes), one capacitor added where it has none, none kept where the other has none."""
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
    key = digest(gds, extra=f"pex|{top}|{mode}|2")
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
    if rc:
        cc = extract(gds, top, out_dir, mode="cc")
        out.write_text(reconcile(made.read_text(), cc.read_text(), top))
    else:
        shutil.copy(made, out)
    stamp.write_text(key)
    return out


_UNIT = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
_SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")


def _farads(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)F?", text, re.I)
    if not m:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


def _body(text: str, top: str) -> list[str]:
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}\s", ln, re.I)]
    if len(starts) != 1:
        raise ValueError(f"netlist has {len(starts)} subckt(s) named {top}, not one")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise ValueError(f"subckt {top} has no .ends")
    return lines[starts[0]:ends[0] + 1]


def _nodes(body: list[str]) -> set[str]:
    """Every node named in a subckt: its ports and each element's terminals (X: all but the model and
    parameters; R, C: the two terminals)."""
    nodes = set(body[0].split()[2:])
    for ln in body[1:-1]:
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].startswith("+"):
            continue
        k = t[0][0].upper()
        if k in "RC":
            nodes.update(t[1:3])
        elif k in "XM":
            nodes.update(x for x in t[1:-1] if "=" not in x)
    return nodes


def capacitance_pairs(text: str, top: str, net_of=lambda n: n) -> dict[tuple[str, str], float]:
    """Total capacitance (F) between each unordered pair of nets of subckt `top`, nodes mapped by net_of."""
    pairs: dict[tuple[str, str], float] = {}
    for ln in _body(text, top)[1:-1]:
        if not ln[:1].upper() == "C":
            continue
        m = _CAP.match(ln)
        if not m:
            raise ValueError(f"capacitor line not understood: {ln!r}")
        a, b = sorted((net_of(m.group(1)), net_of(m.group(2))))
        pairs[(a, b)] = pairs.get((a, b), 0.0) + _farads(m.group(3))
    return pairs


def net_mapper(rc_body: list[str], nets: set[str]):
    """node -> net for a resistance extraction whose nets are `nets`: a net's own name, or a resistor node
    `NET.tK` / `NET.nK`. Every resistor must join two nodes of one net. Anything else is an error."""
    def net_of(node: str) -> str:
        if node in nets:
            return node
        m = _SUBNODE.match(node)
        if m and m.group(1) in nets:
            return m.group(1)
        raise ValueError(f"node {node!r} of the resistance extraction belongs to no net of the capacitance one")
    for ln in rc_body[1:-1]:
        t = ln.split()
        if t and t[0][:1].upper() == "R":
            if net_of(t[1]) != net_of(t[2]):
                raise ValueError(f"resistor {t[0]} joins nets {net_of(t[1])} and {net_of(t[2])}")
    return net_of


def reconcile(rc_text: str, cc_text: str, top: str) -> str:
    """The resistance extraction's subckt with each pair of nets holding the capacitance-and-coupling
    extraction's total between them (see the module's docstring)."""
    rc_body, cc_body = _body(rc_text, top), _body(cc_text, top)
    if rc_body[0].split()[2:] != cc_body[0].split()[2:]:
        raise ValueError(f"the two extractions of {top} have other ports: {rc_body[0]!r} / {cc_body[0]!r}")
    nets = _nodes(cc_body)
    net_of = net_mapper(rc_body, nets)
    target = capacitance_pairs(cc_text, top)
    unknown = {n for pair in target for n in pair} - nets
    if unknown:
        raise ValueError(f"capacitors on nodes {sorted(unknown)} that no element of {top} names")
    have = capacitance_pairs(rc_text, top, net_of)
    rc_nodes = _nodes(rc_body)

    def rep(net: str) -> str:
        if net in rc_nodes:
            return net
        subs = sorted(n for n in rc_nodes if _SUBNODE.match(n) and net_of(n) == net)
        if not subs:
            raise ValueError(f"net {net} has no node in the resistance extraction of {top}")
        return subs[0]

    out, k = [], 0
    for ln in rc_body[1:-1]:
        if ln[:1].upper() != "C":
            out.append(ln)
            continue
        m = _CAP.match(ln)
        pair = tuple(sorted((net_of(m.group(1)), net_of(m.group(2)))))
        want = target.get(pair, 0.0)
        if want <= 0.0 or pair[0] == pair[1]:
            continue
        c = _farads(m.group(3)) * want / have[pair]
        out.append(f"C{k} {m.group(1)} {m.group(2)} {c * 1e15:.6g}f")
        k += 1
    for pair in sorted(target):
        if target[pair] > 0.0 and have.get(pair, 0.0) <= 0.0 and pair[0] != pair[1]:
            out.append(f"C{k} {rep(pair[0])} {rep(pair[1])} {target[pair] * 1e15:.6g}f")
            k += 1
    lines = rc_text.splitlines()
    i0 = lines.index(rc_body[0])
    note = ("* capacitances: each pair of nets holds the capacitance-and-coupling extraction's total "
            "(adept_slice.sim.pex.reconcile)")
    return "\n".join(lines[:i0] + [note, rc_body[0]] + out + [rc_body[-1]] + lines[i0 + len(rc_body):]) + "\n"


def ports(spice: Path, top: str) -> list[str]:
    """The ports of `.subckt top` in a SPICE file, in order (its `+` continuation lines too)."""
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*?)\n(?!\+)", Path(spice).read_text() + "\n",
                  re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{spice} has no subckt {top}")
    return m.group(1).replace("\n+", " ").split()


def instance(spice: Path, top: str, inst: str, nets: dict[str, str]) -> str:
    """An X line binding the extracted subckt's ports by name (Magic's port order differs from the CDL)."""
    pl = ports(spice, top)
    missing = [p for p in pl if p not in nets]
    if missing:
        raise ValueError(f"no net given for port(s) {missing} of extracted {top}")
    return f"X{inst} " + " ".join(nets[p] for p in pl) + f" {top}"
