"""Written artefacts against the specification, field by field: the block's SDC files, the Liberty limits of
every corner file, and the RC rules each STA run read. Each check returns one line per item that differs
(naming it); an empty list is a pass. The expected values are derived here from the specification itself, not
taken from the code that writes the artefacts."""
from __future__ import annotations

import re
from pathlib import Path

from adept_slice import spec
from adept_slice.layout.rules import STDCELL, kit_path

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


def liberty_mismatches(text: str, data: dict | None = None) -> list[str]:
    """One Liberty file's limits against the specification: default_max_transition and default_max_capacitance
    in the header; max_transition on every input pin; max_capacitance = the _1 value times the drive the cell's
    name states on every output pin with timing, and the load index of its tables ending there (none beyond,
    none short of it)."""
    lim = spec.value("liberty", data)
    mt, mc1 = lim["max_transition_ns"], lim["max_capacitance_x1_pf"]
    out = []
    head = text[:text.find("  cell (")]
    for key, want in (("default_max_transition", mt), ("default_max_capacitance", mc1)):
        m = re.search(rf"^  {key} : (\S+);", head, re.M)
        if not m:
            out.append(f"library: no {key}")
        elif not _close(float(m.group(1)), want):
            out.append(f"library: {key} {m.group(1)}, the specification gives {want:g}")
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
                if len(mc) != 1:
                    out.append(f"{cell}/{pin}: {len(mc)} max_capacitance, want one")
                    continue
                if not _close(float(mc[0]), cap):
                    out.append(f"{cell}/{pin}: max_capacitance {mc[0]}, the specification gives {cap:g} "
                               f"({mc1:g} × drive {spec.drive(cell)})")
                ends = {float(x.split(",")[-1]) for x in re.findall(r'index_2 \("([^"]+)"\)', pb)}
                bad = sorted(e for e in ends if not _close(e, float(mc[0])))
                if bad:
                    out.append(f"{cell}/{pin}: tables end at {', '.join(f'{e:g}' for e in bad)} pF, not at its "
                               f"max_capacitance {mc[0]}")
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
