"""The measured figures of reports/pg_cells, reports/sequencer, reports/kit_compare (their JSON) and
reports/arbitration (its Markdown: that report keeps no JSON) held to benches of their own (sim/figbench.py):
each figure against what its bench measures, within the specification's tolerance.figure_bench, a finding naming
the figure where it is not. The same comparison serves the committed reports and the figures the reports' code
computes now.

Figures that are flags (held, caught), areas read off the layout, the FIFO's VDDV load (a measurement on the
extracted block, minutes), ohc's output-stage comparison, the wake-up table of pg_cells.md, the sleep figures
of sequencer.md, mutex2's figures but τ and the balance point at typ, and the lctl chain are not held here."""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adept_slice import spec
from adept_slice.paths import REPORTS
from adept_slice.sim import figbench as fb


class FigureError(ValueError):
    """A report's figures cannot be read (missing, garbled, another command's)."""


def tolerance() -> float:
    return float(spec.value("tolerance.figure_bench"))


# -- comparison ---------------------------------------------------------------------------------------------------

def finding(figure: str, got, expect, tol: float | None = None) -> str | None:
    """None when the report's `got` agrees with the bench's `expect`: within `tol` of it (relative) for a number,
    equal for a text; otherwise a line naming the figure. A figure missing, not a number where a number is
    expected, or not finite never agrees."""
    tol = tolerance() if tol is None else tol
    if isinstance(expect, str):
        return None if got == expect else f"{figure}: {got!r}, the bench's {expect!r}"
    if got is None:
        return f"{figure}: missing (the bench's {expect:.6g})"
    if isinstance(got, bool) or not isinstance(got, (int, float)) or not math.isfinite(got):
        return f"{figure}: {got!r} is no figure (the bench's {expect:.6g})"
    if not isinstance(expect, (int, float)) or not math.isfinite(expect) or expect == 0:
        raise ValueError(f"{figure}: the bench gave {expect!r}")
    rel = got / expect - 1
    if abs(rel) <= tol:
        return None
    return f"{figure}: {got:.6g} against the bench's {expect:.6g} ({rel:+.1%}; tolerance {tol:.0%})"


def compare(figures: dict, expected: dict, tol: float | None = None) -> list[str]:
    """Every expected figure against the report's (flat, dotted keys): the findings, in the expected order."""
    return [f for k, e in expected.items() if (f := finding(k, figures.get(k), e, tol)) is not None]


def committed(name: str, command: str, reports: Path = REPORTS) -> dict:
    """The figures of reports/<name>.json, checked to be that report's: a missing or garbled file, one another
    command wrote, or one without figures raises FigureError."""
    f = Path(reports) / f"{name}.json"
    if not f.is_file():
        raise FigureError(f"{f}: missing")
    try:
        data = json.loads(f.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise FigureError(f"{f}: not JSON ({e})") from None
    if not isinstance(data, dict) or data.get("command") != command:
        raise FigureError(f"{f}: not written by `{command}`")
    figs = data.get("figures")
    if not isinstance(figs, dict) or not figs:
        raise FigureError(f"{f}: no figures")
    return figs


# -- reports/pg_cells.json ------------------------------------------------------------------------------------------

PG_CMD = "adept-slice pg-report"


def kit_leakage_pa(cell: str, corner_key: str = "typ") -> dict[str, float]:
    """A kit cell's leakage per `when` from the kit Liberty of the corner, as a current from its supply (pA):
    the value in the file's leakage_power_unit over the corner's VDD."""
    from adept_slice.layout.rules import STDCELL, kit_path
    c = fb.corner(corner_key)
    text = kit_path(*STDCELL, "lib", f"sg13g2_stdcell_{c.name}.lib").read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w?)W"', text)
    if not unit:
        raise FigureError("the kit Liberty states no leakage_power_unit")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[unit.group(1)]
    at = text.find(f"cell ({cell})")
    if at < 0:
        raise FigureError(f"no {cell} in the kit Liberty")
    end = text.find("\n  cell (", at + 1)
    body = text[at:end if end > 0 else len(text)]
    out = {m.group(2): float(m.group(1)) * scale / c.vdd * 1e12 for m in
           re.finditer(r'leakage_power \(\) \{\s*value : ([\d.eE+-]+);\s*when : "([^"]+)";', body)}
    if not out:
        raise FigureError(f"no leakage of {cell} in the kit Liberty")
    return out


def pg_expected() -> dict:
    """The bench's values of the measured figures of reports/pg_cells.json. Every sleep run must hold its Z
    (the figure is the leakage of a cell that holds)."""
    V = fb.corner("typ").vdd
    sl = {}
    for name, ck in (("ohc", "typ"), ("ohc", "tt125"), ("c2ret", "typ")):
        for v in (1, 0):
            a = fb.asleep(name, ck, v)
            if not a.held(v):
                raise fb.BenchError(f"{name} at {ck} does not hold {v} in the bench: {a}")
            sl[(name, ck, v)] = a.watts
    mean = lambda xs: sum(xs) / len(xs)
    c2 = mean([w for _, _, w in fb.awake_leak("c2", "typ")])
    c2ret_awake = mean([w for _, _, w in fb.awake_leak("c2ret", "typ")])
    c2ret_asleep = mean([sl[("c2ret", "typ", 1)], sl[("c2ret", "typ", 0)]])
    d = fb.ohc_delays("typ")
    sh = kit_leakage_pa("sg13g2_sighold", "typ")
    return {
        "ohc.delay_ps.rise": d["rise"], "ohc.delay_ps.fall": d["fall"],
        "ohc.leak_pA_typ.hold1": sl[("ohc", "typ", 1)] / V * 1e12,
        "ohc.leak_pA_typ.hold0": sl[("ohc", "typ", 0)] / V * 1e12,
        "ohc.leak_pW_tt125.hold1": sl[("ohc", "tt125", 1)] * 1e12,
        "ohc.leak_pW_tt125.hold0": sl[("ohc", "tt125", 0)] * 1e12,
        "c2ret.asleep_leak_pW": c2ret_asleep * 1e12,
        "c2ret.awake_leak_pW": c2ret_awake * 1e12,
        "c2.leak_pW": c2 * 1e12,
        "c2ret.asleep_leak_ratio_c2": c2ret_asleep / c2,
        "sighold.leak_pA_typ.hold1": sh["SH"], "sighold.leak_pA_typ.hold0": sh["!SH"],
    }


# -- reports/sequencer.json -----------------------------------------------------------------------------------------

SEQ_CMD = "adept-slice sequencer-report"
SEQ_SLICES = 20              # the report's slices (hdr_lv_x2) and rails, as reports/sequencer.md states them
SEQ_LINK_OHM = 2.0           # each group's rail to the shared VDDV, times K
SEQ_R_OHM = 1e7              # the logic's static current on VDDV as a resistor: 0.1 µA, no figure depends on it


def seq_expected(c_pf: float, chains: tuple = ("sep", "sh"), ks: tuple = (1, 2, 4)) -> dict:
    """The bench's values of the measured figures of reports/sequencer.json for a VDDV load of c_pf (the
    report's chain.load_c_pf): the chains K = 1, 2, 4 on separate rails ('sep', figures chain.*) and on one
    shared rail ('sh', chain.shared.*; K = 1 is the same circuit as on a separate rail), all at once; the sense
    stage's DC figures; ohc_f's and ohc's sleep leakage at tt 125 °C. ks: the chain lengths (1 and 4 at least:
    the ratios are K = 4 against K = 1)."""
    if not {1, 4} <= set(ks):
        raise ValueError(f"chain lengths {ks}: 1 and 4 are needed")
    out = {}
    runs = {("sep", 1): fb.wake(1, SEQ_SLICES, c_pf, SEQ_R_OHM)}
    for top in chains:
        for k in (x for x in ks if x != 1):
            runs[(top, k)] = fb.wake(k, SEQ_SLICES, c_pf, SEQ_R_OHM, link_ohm=SEQ_LINK_OHM if top == "sh" else None)
        runs[(top, 1)] = runs[("sep", 1)]
    all_ = fb.wake(1, SEQ_SLICES, c_pf, SEQ_R_OHM, ideal=True)
    for top in chains:
        p = "chain." if top == "sep" else "chain.shared."
        r = {k: runs[(top, k)] for k in ks}
        for k in ks:
            out[f"{p}inrush_mA.k{k}"] = r[k].inrush_a * 1e3
            out[f"{p}ack_ns.k{k}"] = r[k].last_ack_ns
            out[f"{p}wake_95_ns.k{k}"] = r[k].wake95_ns
        out[f"{p}inrush_ratio_k4"] = r[4].inrush_a / r[1].inrush_a
        out[f"{p}ack_ratio_k4"] = r[4].last_ack_ns / r[1].last_ack_ns
        out[f"{p}wake_ratio_k4"] = r[4].wake95_ns / r[1].wake95_ns
        out[f"{p}inrush_ratio_k4_all_at_once"] = r[4].inrush_a / all_.inrush_a
        out[f"{p}wake_ratio_k4_all_at_once"] = r[4].wake95_ns / all_.wake95_ns
    out["chain.all_at_once.inrush_mA"] = all_.inrush_a * 1e3
    out["chain.all_at_once.wake_95_ns"] = all_.wake95_ns
    out.update(seq_stage_expected())
    return out


def seq_stage_expected() -> dict:
    """The sense stage's DC figures and the sleep leakages of reports/sequencer.json."""
    s = fb.sense_sweep()
    f = {v: fb.footer_asleep("tt125", v) for v in (1, 0)}
    ohc = fb.asleep("ohc", "tt125", 1)
    for v, a in [*f.items(), (1, ohc)]:
        if not a.held(v):
            raise fb.BenchError(f"a sleep bench does not hold {v}: {a}")
    return {"seq.vth_v": s["vth_v"], "seq.iawake_uA": s["iawake_a"] * 1e6, "seq.isleep_pA": s["isleep_a"] * 1e12,
            "ohc_f.leak_pW_tt125.hold1": f[1].watts * 1e12, "ohc_f.leak_pW_tt125.hold0": f[0].watts * 1e12,
            "ohc_f.ohc_leak_pW_tt125_hold1": ohc.watts * 1e12, "ohc_f.leak_ratio_ohc": f[1].watts / ohc.watts}


# -- reports/kit_compare.json -------------------------------------------------------------------------------------

KIT_CMD = "adept-slice kit-compare"
KIT_CORNERS = ("typ", "slow", "fast")


def greatest_over_corners(ratios: dict[str, float]) -> float:
    """The greatest of a figure's per-corner values."""
    if not ratios:
        raise ValueError("no corners")
    return max(ratios.values())


def best_drive(worst: dict[str, float]) -> str:
    """The drive with the least worst-corner delay ratio (the first in the given order on a tie)."""
    if not worst:
        raise ValueError("no drives")
    least = min(worst.values())
    return next(n for n, x in worst.items() if x == least)


def kit_expected(families: tuple = ("c2", "c3", "acel", "c2r"), drives_of=None) -> dict:
    """The bench's values of reports/kit_compare.json's measured figures for the families (each cell family
    against its kit composite at the three corners): per drive its delay ratio per corner (worst arc over worst
    arc) and its energy ratio (mean per transition over mean, the greatest over the corners); per family its best
    drive and that drive's ratios; each named drive's drive_load against its x1."""
    from adept_slice.layout import cells
    drives_of = drives_of or (lambda base: [n for n in cells.all_cells()
                                            if n == base or (n.startswith(base + "_x") and n[len(base) + 2:].isdigit())])
    runs = [(base, None, c) for base in families for c in KIT_CORNERS]
    runs += [(base, name, c) for base in families for name in drives_of(base) for c in KIT_CORNERS]
    named = [name for base in families for name in drives_of(base) if spec.drive(name) > 1]
    with ThreadPoolExecutor(2) as ex:                        # two ngspice runs at a time
        arcs = dict(zip(runs, ex.map(lambda r: fb.arcs_bench(r[1] or r[0], r[2], kit=r[1] is None), runs)))
        loads = dict(zip(named, ex.map(fb.drive_ratio, named)))
    out: dict = {}
    for base in families:
        kit = {c: arcs[(base, None, c)] for c in KIT_CORNERS}
        worst = {}
        for name in drives_of(base):
            ours = {c: arcs[(base, name, c)] for c in KIT_CORNERS}
            dr = {c: fb.worst_delay(ours[c]) / fb.worst_delay(kit[c]) for c in KIT_CORNERS}
            er = greatest_over_corners({c: fb.mean_energy(ours[c]) / fb.mean_energy(kit[c]) for c in KIT_CORNERS})
            for c in KIT_CORNERS:
                out[f"drive.{name}.delay_ratio.{c}"] = dr[c]
            out[f"drive.{name}.energy_ratio"] = er
            worst[name] = greatest_over_corners(dr)
            if name in loads:
                out.update({f"drive_load.{k}": v for k, v in loads[name].items()})
        b = best_drive(worst)
        out[f"{base}.best_drive"] = b
        for c in KIT_CORNERS:
            out[f"{base}.delay_ratio.{c}"] = out[f"drive.{b}.delay_ratio.{c}"]
        out[f"{base}.energy_ratio"] = out[f"drive.{b}.energy_ratio"]
    return out


def drive_load_expected(named: tuple = ("lctl_x2",)) -> dict:
    """The bench's drive_load figures of named drives outside the kit-compare families (each output and edge)."""
    out = {}
    for name in named:
        out.update({f"drive_load.{k}": v for k, v in fb.drive_ratio(name).items()})
    return out


# -- reports/arbitration.md (no JSON): the matched delays against the FO4 inverter, the kit's delay gates --------

ARB_TITLE = "# Arbitration and sequencing cells"


def committed_md(name: str, title: str, reports: Path = REPORTS) -> str:
    """The text of reports/<name>.md, checked to begin with its title: missing or another report raises
    FigureError."""
    f = Path(reports) / f"{name}.md"
    if not f.is_file():
        raise FigureError(f"{f}: missing")
    text = f.read_text()
    if not text.startswith(title + "\n"):
        raise FigureError(f"{f}: does not begin with {title!r}")
    return text


def _num(s: str) -> float:
    try:
        return float(s.strip().rstrip("%"))
    except ValueError:
        raise FigureError(f"not a number: {s!r}") from None


def arbitration_figures(text: str) -> dict[str, float]:
    """The matched-delay figures of reports/arbitration.md's text (or of the lines the report's code writes):
    fo4_ps.<corner>; <cell>.rise_ps.<corner>, <cell>.fall_ps.typ, <cell>.ratio.<corner>, <cell>.spread (a
    fraction) for each matched delay; <cell>.energy_fJ (typ) and, for the kit's delay gates, <kit
    cell>.rise_ps.typ, .fall_ps.typ. A section, line or row not found or not read raises FigureError."""
    at = text.find("## Matched delays")
    if at < 0:
        raise FigureError("no section '## Matched delays'")
    sec = text[at:]
    m = re.search(r"Kit FO4 inverter delay: ((?:\w+ [\d.]+ ps(?:, )?)+)\.", sec)
    if not m:
        raise FigureError("no line 'Kit FO4 inverter delay: ...'")
    fo4 = dict(re.findall(r"(\w+) ([\d.]+) ps", m.group(1)))
    out = {}
    for c in ("typ", "slow", "fast"):
        if c not in fo4:
            raise FigureError(f"no FO4 delay at {c} in {m.group(1)!r}")
        out[f"fo4_ps.{c}"] = _num(fo4[c])
    rows = re.findall(r"^\| (dly_\d) \| [^|]+\| ([^|]+)\| ([^|]+)\| ([^|]+)\| ([^|]+)\|\s*$", sec, re.M)
    if not rows:
        raise FigureError("no matched-delay rows")
    for cell, rises, fall, ratios, spread in rows:
        r, q = rises.split("/"), ratios.split("/")
        if len(r) != 3 or len(q) != 3:
            raise FigureError(f"{cell}: row not read: {rises!r}, {ratios!r}")
        for c, x, y in zip(("typ", "slow", "fast"), r, q):
            out[f"{cell}.rise_ps.{c}"], out[f"{cell}.ratio.{c}"] = _num(x), _num(y)
        out[f"{cell}.fall_ps.typ"] = _num(fall)
        out[f"{cell}.spread"] = _num(spread) / 100
    gates = re.findall(r"^\| (\S+?)( \(kit\))? \| [\d.]+ \| (\d+) / (\d+) \| ([\d.]+) \|\s*$", sec, re.M)
    if not gates:
        raise FigureError("no rows against the kit's delay gates")
    for cell, kit, rise, fall, energy in gates:
        if kit:
            out[f"{cell}.rise_ps.typ"], out[f"{cell}.fall_ps.typ"] = _num(rise), _num(fall)
        out[f"{cell}.energy_fJ"] = _num(energy)
    return out


def spread(ratios: list[float]) -> float:
    """(greatest - least) / mean of a matched delay's ratios over the corners."""
    return (max(ratios) - min(ratios)) / (sum(ratios) / len(ratios))


def spread_findings(figs: dict[str, float], digits: int = 2) -> list[str]:
    """Each matched delay's spread against the one its own ratios give: they are printed to `digits` decimals,
    which bounds how far apart the two may be (the spread's own rounding to 0.1 % added)."""
    h = 0.5 * 10 ** -digits
    out = []
    for cell in sorted({k.split(".")[0] for k in figs if k.endswith(".spread")}):
        q = [figs[f"{cell}.ratio.{c}"] for c in ("typ", "slow", "fast")]
        m, s = sum(q) / len(q), spread(q)
        bound = (2 * h + s * h) / (m - h) + 0.0005
        if abs(figs[f"{cell}.spread"] - s) > bound:
            out.append(f"{cell}.spread: {figs[f'{cell}.spread']:.2%} against {s:.2%} from its own ratios "
                       f"(their rounding allows {bound:.2%})")
    return out


def mutex_figures(text: str) -> dict[str, float]:
    """The mutex2 figures of reports/arbitration.md's text, per corner of its table: mutex.<corner>.balance_fs,
    .tau_ps, .longest_ps, .overlap_mV. A section or table not found or not read raises FigureError."""
    at = text.find("## mutex2")
    if at < 0:
        raise FigureError("no section '## mutex2'")
    end = text.find("\n## ", at + 1)
    sec = text[at:end if end > 0 else len(text)]
    rows = re.findall(r"^\| (typ|slow|fast) \| ([^|]+)\| ([^|]+)\| ([^|(]+)\([^|]*\)[^|]*\| ([^|]+)\| ([^|]+)\|\s*$",
                      sec, re.M)
    if not rows:
        raise FigureError("no mutex2 rows")
    out = {}
    for c, bal, _runs, overlap, tau_, longest in rows:
        out.update({f"mutex.{c}.balance_fs": _num(bal), f"mutex.{c}.overlap_mV": _num(overlap),
                    f"mutex.{c}.tau_ps": _num(tau_), f"mutex.{c}.longest_ps": _num(longest)})
    return out


def mutex_expected(corner_key: str = "typ") -> dict:
    """The bench's mutex2 figures at one corner: the time constant of the metastable resolution and the balance
    point (figbench.tau)."""
    r = fb.tau(corner_key)
    return {f"mutex.{corner_key}.tau_ps": r["tau_s"] * 1e12, f"mutex.{corner_key}.balance_fs": r["balance_s"] * 1e15}


ARB_KIT_DELAYS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")


def arbitration_expected(cells_: tuple = ("dly_1", "dly_2", "dly_3", "dly_4"), kit: tuple = ARB_KIT_DELAYS) -> dict:
    """The bench's values of the matched-delay figures of reports/arbitration.md."""
    fo4 = {c: fb.fo4_ps(c) for c in KIT_CORNERS}
    out = {f"fo4_ps.{c}": fo4[c] for c in KIT_CORNERS}
    for n in cells_:
        s = {c: fb.shaped(n, c) for c in KIT_CORNERS}
        for c in KIT_CORNERS:
            out[f"{n}.rise_ps.{c}"] = s[c].rise_ps
            out[f"{n}.ratio.{c}"] = s[c].rise_ps / fo4[c]
        out[f"{n}.fall_ps.typ"] = s["typ"].fall_ps
        out[f"{n}.energy_fJ"] = s["typ"].energy_fj
    for k in kit:
        s = fb.shaped(k, "typ")
        out[f"{k}.rise_ps.typ"], out[f"{k}.fall_ps.typ"], out[f"{k}.energy_fJ"] = s.rise_ps, s.fall_ps, s.energy_fj
    return out
