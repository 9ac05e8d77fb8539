"""Written artefacts against the specification, field by field: the block's SDC files, the Liberty limits of
every corner file, and the RC rules each STA run read. Each check returns one line per item that differs
(naming it); an empty list is a pass. The expected values are derived here from the specification itself (and,
for max_capacitance, from the transition tables the Liberty files hold), not taken from the code that writes the
artefacts."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from adept_slice import spec
from adept_slice.layout.rules import STDCELL, kit_path
from adept_slice.paths import LIB_DIR

TOL = 1e-6          # numbers are compared to their written precision (the files write 4-6 significant digits)


def _close(a: float, b: float, rel: float = 1e-4) -> bool:
    return abs(a - b) <= max(TOL, rel * abs(b))


# ---------------------------------------------------------------------------------------------------- SDC

def kit_pin_cap(cell: str, pin: str, corner_key: str, data: dict | None = None) -> float:
    """A kit cell pin's `capacitance` in the kit Liberty of a corner."""
    name = spec.corner(corner_key, data).name
    text = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{name}.lib").read_text()
    i = text.index(f"cell ({cell})")
    m = re.search(rf"pin \({re.escape(pin)}\)\s*\{{[^}}]*?\bcapacitance : ([\d.eE+-]+)", text[i:], re.S)
    if not m:
        raise spec.SpecError(f"no capacitance of {cell}/{pin} in the kit Liberty {name}")
    return float(m.group(1))


def sdc_expected(variant: str, data: dict | None = None) -> dict:
    s = spec.value("block.sdc", data)
    ref = spec.value("reference_load", data)
    return {"input_transition": 0.6 * s["input_ramp_ns"],           # 20-80 % of a linear 0-100 % ramp
            "load": ref["count"] * kit_pin_cap(ref["cell"], ref["pin"], ref["corner"], data),
            "derate_early": s["derate_early"], "derate_late": s["derate_late"], "latency_max": s["latency_max_ns"],
            "disable": sorted(tuple(x) for x in s["disable"][variant]), "bundling": s["bundling"]}


def sdc_mismatches(text: str, variant: str, stages_with_logic=(1, 2), final: bool = True,
                   data: dict | None = None) -> list[str]:
    """The SDC of one block against the specification: input transition, output load, early and late derates,
    the loop-breaking arcs (no more, no fewer), the latency budget, and (final pass) one bundling constraint of
    the specification's kind per stage with logic."""
    want = sdc_expected(variant, data)
    out = []
    lines = [l.strip() for l in text.splitlines() if l.strip() and not l.strip().startswith("#")]

    def number(pattern: str, what: str, expect: float):
        got = [float(m.group(1)) for l in lines for m in [re.fullmatch(pattern, l)] if m]
        if len(got) != 1:
            out.append(f"{what}: {len(got)} lines in the SDC, want one")
        elif not _close(got[0], expect):
            out.append(f"{what}: {got[0]:g} in the SDC, the specification gives {expect:g}")
    number(r"set_input_transition (\S+) \[all_inputs\]", "set_input_transition", want["input_transition"])
    number(r"set_load (\S+) \[all_outputs\]", "set_load", want["load"])
    number(r"set_timing_derate -early (\S+)", "set_timing_derate -early", want["derate_early"])
    number(r"set_timing_derate -late (\S+)", "set_timing_derate -late", want["derate_late"])
    number(r"set_max_delay (\S+) -from \[get_ports Rin\] -to \[get_ports Rout\]", "latency set_max_delay",
           want["latency_max"])
    arcs = sorted((m.group(3), m.group(1), m.group(2)) for l in lines for m in
                  [re.fullmatch(r"set_disable_timing -from (\S+) -to (\S+) \[get_cells \{?([^}\]]+)\}?\]", l)] if m)
    for a in want["disable"]:
        if tuple(a) not in arcs:
            out.append(f"set_disable_timing {a[0]} {a[1]} -> {a[2]}: missing from the SDC")
    for a in arcs:
        if tuple(a) not in [tuple(x) for x in want["disable"]]:
            out.append(f"set_disable_timing {a[0]} {a[1]} -> {a[2]}: in the SDC, not in the specification")
    if final:
        for k in stages_with_logic:
            hits = [l for l in lines if re.fullmatch(rf"{want['bundling']} \S+ -from .* -to \[get_pins s{k}_lat\*/D\]",
                                                     l)]
            if len(hits) != 1:
                out.append(f"bundling of stage {k}: {len(hits)} {want['bundling']} lines to s{k}_lat*/D, want one")
    return out


# ---------------------------------------------------------------------------------------------------- Liberty

def _groups(text: str, indent: int, kind: str) -> list[tuple[str, str]]:
    """(name, body) of the `kind (name) {` groups opened at an indent, each to its closing brace."""
    pad = " " * indent
    out = []
    for m in re.finditer(rf"^{pad}{kind} \((\S+)\) \{{\n(.*?)^{pad}\}}", text, re.S | re.M):
        out.append((m.group(1), m.group(2)))
    return out


@dataclass(frozen=True)
class Limit:
    """The max_capacitance an output's tables give, and where: `value` as it must be written (the specification's
    significant digits, rounded down, at most `cap`); `exact` the load at which the binding row reaches `level`; `binding`
    (corner, related pin, when, edge, slew) of that row, or of the row with the slowest transition at `cap` when
    the kit's cap sets the limit; `past` the load at which the binding row reaches max_transition / (1 - the
    tolerance) (None when the cap sets the limit or the row ends first)."""
    cell: str
    pin: str
    value: float
    exact: float | None
    cap: float
    level: float
    binding: tuple
    past: float | None

    @property
    def by_transition(self) -> bool:
        return self.value < self.cap


def _transition_rows(body: str):
    """(related pin, when, edge, slews, loads, rows) of every rise/fall_transition table of an output pin body."""
    out = []
    for tg in re.split(r"^      timing \(\) \{\n", body, flags=re.M)[1:]:
        tg = tg[:tg.find("\n      }")]                     # the timing group alone
        rp = re.search(r'^        related_pin : "([^"]+)";', tg, re.M)
        wh = re.search(r'^        when : "([^"]*)";', tg, re.M)
        for m in re.finditer(r"^        (rise|fall)_transition \(\w+\) \{\n(.*?)^        \}", tg, re.M | re.S):
            i1 = re.search(r'index_1 \("([^"]+)"\)', m.group(2))
            i2 = re.search(r'index_2 \("([^"]+)"\)', m.group(2))
            vals = m.group(2)[m.group(2).find("values"):]
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', vals)]
            if not (rp and i1 and i2 and rows):
                raise ValueError(f"a {m.group(1)}_transition table that does not read: {m.group(2)[:200]!r}")
            slews = [float(x) for x in i1.group(1).split(",")]
            loads = [float(x) for x in i2.group(1).split(",")]
            if len(rows) != len(slews) or {len(r) for r in rows} != {len(loads)}:
                raise ValueError(f"a {m.group(1)}_transition table that is not a {len(slews)}x{len(loads)} grid")
            out.append((rp.group(1), wh.group(1) if wh else "", m.group(1), slews, loads, rows))
    return out


def _where(loads: list[float], row: list[float], level: float) -> float | None:
    """Where a row, read linearly between its points, first reaches `level` (None: it stays below)."""
    for k in range(len(row)):
        if row[k] >= level:
            if k == 0:
                return 0.0
            return loads[k - 1] + (loads[k] - loads[k - 1]) * (level - row[k - 1]) / (row[k] - row[k - 1])
    return None


def _at(loads: list[float], row: list[float], c: float) -> float:
    for k in range(1, len(loads)):
        if c <= loads[k]:
            return row[k - 1] + (row[k] - row[k - 1]) * (c - loads[k - 1]) / (loads[k] - loads[k - 1])
    return row[-1]


def _floor_to(x: float, digits: int) -> float:
    if x <= 0:
        return 0.0
    step = 10 ** (math.floor(math.log10(x)) + 1 - digits)
    return round(math.floor(x * (1 + 1e-9) / step) * step, 12)


def library_corner(text: str, data: dict | None = None) -> str:
    """The corner key of a Liberty text, from its library name (adept_slice_<corner name>)."""
    m = re.search(r"^library \(adept_slice_(\S+)\) \{", text, re.M)
    keys = [k for k, c in spec.kit_corners(data).items() if m and c.name == m.group(1)]
    if not keys:
        raise spec.SpecError(f"a Liberty text of no corner of the specification ({m.group(0) if m else 'no library'})")
    return keys[0]


def committed_liberty(data: dict | None = None) -> dict[str, str]:
    """Corner key -> the text of the committed Liberty file of that corner (a missing file is an error)."""
    out = {}
    for k, c in spec.kit_corners(data).items():
        f = LIB_DIR / f"adept_slice_{c.name}.lib"
        if not f.is_file():
            raise FileNotFoundError(f"no Liberty file {f} for corner {k}")
        out[k] = f.read_text()
    return out


def output_limits(texts: dict[str, str], data: dict | None = None) -> dict[tuple[str, str], Limit]:
    """(cell, pin) -> Limit of every timed output, from the transition tables of all the corners' texts: the
    least load at which any rise or fall transition row, of any timing group, at any input slew of the index
    up to max_transition, reaches max_transition less the specification's re-simulation tolerance; at most the
    kit's max_capacitance times the drive the cell's name states."""
    lim = spec.value("liberty", data)
    mt, tol = lim["max_transition_ns"], spec.value("tolerance.liberty_resim", data)
    level, beyond, digits = mt * (1 - tol), mt / (1 - tol), lim["max_capacitance_digits"]
    rows: dict = {}
    for k, text in texts.items():
        for cell, body in _groups(text, 2, "cell"):
            for pin, pb in _groups(body, 4, "pin"):
                if "timing ()" in pb:
                    for rp, wh, edge, slews, loads, vals in _transition_rows(pb):
                        for s, row in zip(slews, vals):
                            if s <= mt:
                                rows.setdefault((cell, pin), []).append(((k, rp, wh, edge, s), loads, row))
    out = {}
    for (cell, pin), rs in rows.items():
        cap = lim["max_capacitance_x1_pf"] * spec.drive(cell)
        hits = [(c, where, loads, row) for where, loads, row in rs for c in [_where(loads, row, level)]
                if c is not None]
        c, where, loads, row = min(hits, key=lambda h: h[0]) if hits else (None, None, None, None)
        if c is not None and _floor_to(c, digits) < cap:
            past = _where(loads, row, beyond)
            out[(cell, pin)] = Limit(cell, pin, _floor_to(c, digits), c, cap, level, where, past)
        else:
            slowest = max(rs, key=lambda r: _at(r[1], r[2], cap))
            out[(cell, pin)] = Limit(cell, pin, cap, c, cap, level, slowest[0], None)
    return out


def written_max_capacitance(text: str, cell: str, pin: str) -> float:
    """The max_capacitance a Liberty text writes on one output pin (exactly one, or an error)."""
    body = dict(_groups(text, 2, "cell")).get(cell)
    pb = dict(_groups(body, 4, "pin")).get(pin) if body is not None else None
    got = re.findall(r"^      max_capacitance : (\S+);", pb or "", re.M)
    if len(got) != 1:
        raise ValueError(f"{cell}/{pin}: {len(got)} max_capacitance in the Liberty text, want one")
    return float(got[0])


def liberty_mismatches(text: str, data: dict | None = None, others: dict[str, str] | None = None) -> list[str]:
    """One Liberty file's limits against the specification: default_max_transition and default_max_capacitance
    in the header; max_transition on every input pin; on every output pin with timing one max_capacitance, the
    one `output_limits` derives from the tables of this file and the other corners' files (`others`, corner ->
    text; by default the committed files), and the load index of its tables ending at the kit's
    max_capacitance times the drive (the limit never beyond the tables)."""
    lim = spec.value("liberty", data)
    mt, mc1 = lim["max_transition_ns"], lim["max_capacitance_x1_pf"]
    texts = dict(others if others is not None else committed_liberty(data))
    texts[library_corner(text, data)] = text
    want = output_limits(texts, data)
    out = []
    head = text[:text.find("  cell (")]
    for key, val in (("default_max_transition", mt), ("default_max_capacitance", mc1)):
        m = re.search(rf"^  {key} : (\S+);", head, re.M)
        if not m:
            out.append(f"library: no {key}")
        elif not _close(float(m.group(1)), val):
            out.append(f"library: {key} {m.group(1)}, the specification gives {val:g}")
    for cell, body in _groups(text, 2, "cell"):
        cap = mc1 * spec.drive(cell)
        for pin, pb in _groups(body, 4, "pin"):
            d = re.search(r"^      direction : (\w+);", pb, re.M)
            direction = d.group(1) if d else "?"
            tr = re.findall(r"^      max_transition : (\S+);", pb, re.M)
            mc = re.findall(r"^      max_capacitance : (\S+);", pb, re.M)
            timed = "timing ()" in pb
            if direction == "input":
                if len(tr) != 1:
                    out.append(f"{cell}/{pin}: {len(tr)} max_transition, want one")
                elif not _close(float(tr[0]), mt):
                    out.append(f"{cell}/{pin}: max_transition {tr[0]}, the specification gives {mt:g}")
            if direction == "output" and timed:
                w = want.get((cell, pin))
                if len(mc) != 1:
                    out.append(f"{cell}/{pin}: {len(mc)} max_capacitance, want one")
                elif w is None:
                    out.append(f"{cell}/{pin}: no transition table to derive its max_capacitance from")
                elif not _close(float(mc[0]), w.value):
                    k, rp, wh, edge, s = w.binding
                    why = (f"{edge} transition from {rp}{' when ' + wh if wh else ''} at slew {s:g} ns reaches "
                           f"{w.level:.4g} ns at {w.exact:.5g} pF at {k}" if w.by_transition else
                           f"the kit's {cap:g} pF ({mc1:g} × drive {spec.drive(cell)}): no transition reaches "
                           f"{w.level:.4g} ns within it")
                    out.append(f"{cell}/{pin}: max_capacitance {mc[0]}, the tables give {w.value:g} ({why})")
                ends = {float(x.split(",")[-1]) for x in re.findall(r'index_2 \("([^"]+)"\)', pb)}
                bad = sorted(e for e in ends if not _close(e, cap))
                if bad:
                    out.append(f"{cell}/{pin}: tables end at {', '.join(f'{e:g}' for e in bad)} pF, not at the "
                               f"kit's max_capacitance {cap:g} pF ({mc1:g} × drive {spec.drive(cell)})")
    return out


# ---------------------------------------------------------------------------------------------------- RC

def rc_mismatches(runs: dict[str, tuple[str, int]], data: dict | None = None) -> list[str]:
    """The RC rules each STA run read (corner -> (rules file as the log names it, model index)) against the
    specification's pairing: the file's name and its model; every corner of the specification timed."""
    out = []
    model = spec.value("rc.model", data)
    corners = spec.kit_corners(data)
    for key, c in corners.items():
        if key not in runs:
            out.append(f"corner {key}: no STA run")
            continue
        f, m = runs[key]
        if Path(f).name != c.rc:
            out.append(f"corner {key}: RC rules {Path(f).name or 'none'}, the specification pairs {c.rc}")
        if Path(f).parent.name != Path(spec.value("rc.dir", data)).name:
            out.append(f"corner {key}: RC rules from {Path(f).parent}, not the platform's {spec.value('rc.dir', data)}")
        if m != model:
            out.append(f"corner {key}: RC model {m}, the specification gives {model}")
    for key in runs:
        if key not in corners:
            out.append(f"corner {key}: an STA run at a corner the specification does not name")
    return out
