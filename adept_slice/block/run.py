"""One block end to end: netlist -> Verilog testbench -> P&R -> GDS -> DRC / NW.b1 / LVS -> extraction -> STA ->
ngspice measurement, each step cached under build/block/<case>/<tag>/ by a digest of its inputs, so a second
run that changes nothing reruns nothing. `block_case` runs the gated block (lv, hv) and both baselines and
writes reports/block_<case>.md."""
from __future__ import annotations

import hashlib
import json
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from adept_slice import spec
from adept_slice.block import fifo, measure, sdc, sta, tb
from adept_slice.needs import NotInstalled
from adept_slice.paths import BUILD, LEF, LIB_DIR, REPORTS, ROOT, VERILOG
from adept_slice.sim.spice import KIT_CORNERS
from adept_slice.verify.kit import RunLock

CASES = {"fifo4": fifo}
FLAVOURS = {"lv": "hdr_lv_x2", "hv": "hdr_hv_x2"}
DEFAULT_SLICES = 20
SEQ_GROUPS = (1, 2, 4)        # switch groups of the sequencer study (K = 1: all at once, through one stage)
TIED = "_tied"                # a gated block measured with VDDV tied to VDD: its cells without gating


_BUILD_LOCK = threading.Lock()


class BlockError(ValueError):
    """Bad input to the block flow (reported in one line by the CLI)."""


@dataclass
class Variant:
    case: str
    variant: str                  # gated | ungated | kitonly
    flavour: str | None = None    # lv | hv for the gated block
    slices: int = 0
    groups: int = 0               # gated: 0 = the slices on SLEEP; K = K switch groups behind a seq chain

    @property
    def tag(self) -> str:
        return self.variant + (f"_{self.flavour}_n{self.slices}" if self.variant == "gated" else "") \
            + (f"_k{self.groups}" if self.groups else "")

    @property
    def top(self) -> str:
        return f"{self.case}_{self.variant}"


@dataclass
class Result:
    tag: str
    ok: bool = False
    tb_ok: bool | None = None
    drvs: int | None = None
    drc: str = ""
    drc_ok: bool = False
    well: str = ""
    lvs: str = ""
    lvs_ok: bool = False
    core_area: float | None = None   # µm², None until placed
    areas: dict = field(default_factory=dict)
    sta: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    reads_ok: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)     # this run's wall time per step (0: found cached)
    made: dict = field(default_factory=dict)      # the time each step took when it was made (cached ones too)
    cached: list = field(default_factory=list)    # the steps this run found cached
    gds: str = ""
    spice: str = ""
    errors: list = field(default_factory=list)
    density: object = None        # block.density.DensityResult (the block filled, density deck), when asked


def _digest(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.read_bytes() if isinstance(p, Path) else str(p).encode())
    return h.hexdigest()[:16]


def _cached(step_dir: Path, key: str):
    """(the stored value of a step whose key matches, the seconds it took when it was made); (None, None) when
    there is none, seconds None where not recorded."""
    f = step_dir / "step.json"
    if f.is_file():
        d = json.loads(f.read_text())
        if d.get("key") == key:
            return d["value"], d.get("seconds")
    return None, None


def _store(step_dir: Path, key: str, value, seconds: float | None = None) -> None:
    step_dir.mkdir(parents=True, exist_ok=True)
    tmp = step_dir / "step.json.tmp"
    tmp.write_text(json.dumps({"key": key, "value": value, "seconds": seconds}, default=str))
    tmp.replace(step_dir / "step.json")


def step_time(res: "Result", step: str) -> str:
    """A report cell: this run's seconds for a step, or in brackets the seconds a cached step took when it was
    made (0: cached, its time not recorded)."""
    t = res.times.get(step)
    if t:
        return f"{t:.0f}"
    m = res.made.get(step)
    return f"({m:.0f})" if m else "0"


STEP_TIME_NOTE = ("s of this run; in brackets the time a step found cached took when it was made; 0: cached, "
                  "not recorded")


def check_input(case: str, flavour: str | None, slices: int | None) -> None:
    if case not in CASES:
        raise BlockError(f"unknown block case {case!r} (known: {', '.join(CASES)})")
    if flavour is not None and flavour not in FLAVOURS:
        raise BlockError(f"unknown switch flavour {flavour!r} (lv or hv)")
    if slices is not None and slices < 1:
        raise BlockError(f"the slice count must be at least 1, not {slices}")


def check_netlist_cells(netlist: str) -> None:
    """Every instantiated cell and pin must be in a LEF (the kit's or ours), else a clear error."""
    from adept_slice.block.pnr import check_netlist
    try:
        check_netlist(netlist)
    except ValueError as e:
        raise BlockError(str(e)) from None


def run_variant(v: Variant, jobs: int = 8, progress=print, benches=("active", "sleep"),
                vdd: float | None = None, ideal: bool = False, fill: bool = False) -> Result:
    """vdd: measure at another supply (the loop's droop sensitivity); the layout steps are shared.
    fill: also fill the routed block with the kit's fill and run the density deck on it (block/density.py)."""
    from adept_slice.block import pnr, signoff
    out = BUILD / "block" / v.case / v.tag
    out.mkdir(parents=True, exist_ok=True)
    res = Result(v.tag)
    case = CASES[v.case]
    top, text = case.netlist(v.variant)
    check_netlist_cells(text)
    net = out / f"{top}.v"
    if not net.is_file() or net.read_text() != text:
        net.write_text(text)

    def step(name, key_parts, fn):
        with RunLock(out / name):           # one writer per step: two callers may ask for the same block at once
            return _step(name, key_parts, fn)

    def _step(name, key_parts, fn):
        t0 = time.time()
        d = out / name
        key = _digest(*key_parts)
        val, made = _cached(d, key)
        if val is None:
            progress(f"block {v.tag}: {name} ...")
            val = json.loads(json.dumps(fn(d), default=str))     # the same form as a cached value
            res.times[name] = res.made[name] = round(time.time() - t0, 1)
            _store(d, key, val, res.times[name])
            progress(f"block {v.tag}: {name} done in {res.times[name]:.0f} s")
        else:
            res.times[name] = 0.0
            res.cached.append(name)
            if made:
                res.made[name] = made
        return val

    # functional Verilog (our models and the kit's), sleep with tokens inside for the gated block
    tbr = step("verilog_tb", [net, VERILOG, Path(tb.__file__)],
               lambda d: asdict(tb.run(top, net, v.variant == "gated", work=d)))
    res.tb_ok = tbr["ok"]
    slice_cell = FLAVOURS[v.flavour] if v.flavour else None
    # the stream-out merges our cells' GDS: the drawn GDS of every cell of ours the block holds is part of the
    # key (a redrawn cell re-streams; a change to a cell the block does not hold reruns nothing)
    from adept_slice.layout.build import build
    ours = {c for c, _, _ in pnr.instances(text)} & pnr.our_cells()
    if v.variant == "gated":
        ours |= {"iso_l", "iso_r", slice_cell} | ({"seq"} if v.groups else set())
    with _BUILD_LOCK:              # variants run in threads; one writer per cell GDS
        cell_gds = [build(c)[1] for c in sorted(ours)]
    routed = step("pnr", [net, LEF, Path(pnr.__file__), Path(pnr.__file__).with_suffix(".tcl"), slice_cell, v.slices,
                          *cell_gds] + ([f"groups {v.groups}"] if v.groups else []),
                  lambda d: _routed_dict(pnr.place_and_route(net, top, d, gated=v.variant == "gated",
                                                             slice_cell=slice_cell, slices=v.slices, jobs=jobs,
                                                             progress=progress, groups=v.groups)))
    r = _routed(pnr.Routed, routed)
    res.drvs, res.core_area, res.areas, res.gds = r.drvs, r.core_area_um2, r.cell_area_um2, str(r.gds)
    for k, t in r.times.items():
        res.times[f"pnr:{k}"] = t if res.times.get("pnr") else 0.0
        res.made[f"pnr:{k}"] = t
    # DRC/LVS run beside extraction, STA and the benches (none of them reads the signoff's results)
    def sign():
        chk = step("signoff", [r.gds, r.cdl, Path(signoff.__file__)],
                   lambda d: _signoff_dict(signoff.check(r, d, jobs=jobs)))
        if fill:
            from adept_slice.block import density
            t0 = time.time()
            progress(f"block {v.tag}: fill and density ...")
            res.density = density.fill_and_check(r.gds, top, r.odb, out / "density", jobs=jobs, metal="kit")
            res.times["density"] = round(time.time() - t0, 1)
            if res.times["density"] < 1:          # found cached (fill_and_check keeps its own cache)
                res.times["density"] = 0.0
        return chk
    sign_ex = ThreadPoolExecutor(max_workers=1)
    chk_f = sign_ex.submit(sign)
    try:
        _measure(v, res, r, out, top, step, vdd, ideal, benches, jobs)
    finally:
        chk = chk_f.result()
        sign_ex.shutdown()
    res.drc, res.drc_ok, res.well, res.lvs, res.lvs_ok = chk["drc"], chk["drc_ok"], chk["well"], chk["lvs"], chk["lvs_ok"]
    res.ok = bool(res.tb_ok and res.drvs == 0 and res.drc_ok and res.lvs_ok and all(res.reads_ok.values())
                  and not res.errors)
    if res.figures and not res.ok:
        res.errors.append("a check failed: see the table")
    return res


def _measure(v: Variant, res: Result, r, out: Path, top: str, step, vdd, ideal, benches, jobs: int = 1) -> None:
    """Extraction, STA and the ngspice benches of a routed block (res filled in place)."""
    from adept_slice.block import signoff
    spice = step("extract", [r.gds], lambda d: str(signoff.extract(r, d)))
    res.spice = spice
    if not v.groups:              # the sequenced blocks are measured for their wake-up only
        # every corner of the specification, each with its SDC (block/sdc.py) and RC rules; keyed by the
        # Liberty files, the code and the values the SDC and the RC pairing take from the specification
        libs = [LIB_DIR / f"adept_slice_{c.name}.lib" for c in KIT_CORNERS.values()]
        res.sta = step("sta", [r.odb, *libs, Path(sta.__file__), Path(sdc.__file__), json.dumps(sdc.values()),
                               json.dumps({k: [c.name, c.rc] for k, c in KIT_CORNERS.items()}),
                               spec.value("rc.dir"), spec.value("rc.model")],
                       lambda d: _sta_all(r.odb, v.variant, d, jobs))
    if benches:
        sfx = ("" if vdd is None else f"_{vdd:.3f}V") + ("_ideal" if ideal else "")
        tl = measure.Timeline()       # the active and latency runs stop on their own (an Ain counter)

        def bench(b):
            # keyed by the deck itself (netlist, stimulus, measurements): an edit elsewhere reruns nothing
            deck = measure.deck(Path(spice), top, b, t=tl, vdd=vdd, ideal=ideal)
            return step(f"spice_{b}{sfx}", [Path(spice), deck],
                        lambda d: _bench_dict(measure.run_bench(Path(spice), top, b, d, t=tl, vdd=vdd, ideal=ideal), b))
        with ThreadPoolExecutor(max_workers=len(benches)) as ex:
            got = dict(zip(benches, ex.map(bench, benches)))
        for b, g in got.items():
            res.figures.update(g["figures"])
            res.reads_ok[b] = g["reads_ok"]
            res.errors += [f"the bench's environment: {e}" for e in g.get("env_errors", [])]


def _sta_all(odb: Path, variant: str, d: Path, jobs: int) -> dict:
    """STA at every corner of the specification, the corners side by side (one OpenROAD process each)."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(KIT_CORNERS)))) as ex:
        runs = dict(zip(KIT_CORNERS, ex.map(lambda c: asdict(sta.run(odb, variant, c, d)), KIT_CORNERS)))
    return runs


def _routed(cls, d: dict):
    import dataclasses
    paths = {f.name for f in dataclasses.fields(cls) if "Path" in str(f.type)}
    return cls(**{k: (Path(x) if k in paths else x) for k, x in d.items()})


def _routed_dict(r) -> dict:
    return {k: (str(x) if isinstance(x, Path) else x) for k, x in asdict(r).items()}


def _signoff_dict(s) -> dict:
    from adept_slice.verify.checks import drc_summary
    return {"drc": drc_summary(s.drc), "drc_ok": s.drc.ok,
            "well": "" if s.well is None else (f"{'clean' if s.well.ok else 'VIOLATED'}, switch wells "
                                                f"{s.well.switch_wells}, min spacing {s.well.min_space_um:.3f} µm"),
            "lvs": s.lvs.detail, "lvs_ok": s.lvs.ok, "times": s.times}


def _bench_dict(got, bench: str) -> dict:
    figures, reads = got
    ok, env = True, []
    if bench == "active":
        env = measure.reaction_errors(figures)        # the environment reacts as it states, or the run is void
        want = [fifo.function(x) for x in measure.lfsr(len(reads))]
        ok = len(reads) >= 6 and reads == want
    elif bench == "sleep":
        # tokens pushed before the sleep, then the stream: the reads after the wake-up, in order
        want = [fifo.function(x) for x in measure.lfsr(len(reads))]
        ok = len(reads) >= 2 and reads == want
    return {"figures": {f"{bench}.{k}": x for k, x in figures.items()}, "reads_ok": ok, "reads": reads,
            "env_errors": env}


def fmt(x, scale=1.0, unit="", digits=3):
    """A figure for a report table: scaled, 3 significant digits, — when not measured."""
    if x is None:
        return "—"
    return f"{x * scale:.{digits}g}{unit}"


def report(case: str, results: dict[str, Result], out: Path, wall: float, cmd: str, figures: bool = True) -> Path:
    """reports/block_<case>.md: every figure of the gated blocks beside both baselines; the sequenced blocks
    (switch groups) in a table of their own; density after fill."""
    seqd = {k: r for k, r in results.items() if re.search(r"_k\d+$", k)}
    plain = [k for k in results if k not in seqd and not k.endswith(TIED)]
    order = [c for k in plain for c in (k, k + TIED) if c in results]          # each tied block beside its own
    results = {k: results[k] for k in order}
    cols = list(results)
    g = lambda r, k: r.figures.get(k)
    ung = results.get("ungated")
    L = [f"# Block {case}", "", f"Generated by `{cmd}` ({time.strftime('%Y-%m-%d')}, wall time {wall:.0f} s).",
         "", "Gated: every cell on VDDV behind a column of header slices; controllers `c2rret`, data latches `rlat` "
         "(state and outputs kept on true VDD). Baselines: the same FIFO ungated (our `lctl`, kit `dlhq_1`, all "
         "on VDD) and built from kit cells only (ungated). Figures from the Magic-extracted routed blocks "
         "(capacitance and coupling, no wire resistance) in ngspice, typ (1.20 V, 25 °C); the environment is "
         "XSPICE digital outside the block with its reaction times stated and measured, and every output loaded by "
         "four kit sg13g2_inv_1 on a supply of their own (adept_slice/block/measure.py says how each figure is "
         f"taken). `…{TIED}`: the same gated layout with VDDV tied to VDD, its cells with no switch (the third "
         "baseline: it tells gating's own cost from the cells' own).", "",
         "| | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]

    def row(name, fn):
        L.append(f"| {name} | " + " | ".join(fn(results[c]) for c in cols) + " |")
    row("Verilog testbench (sleep with tokens inside for gated)",
        lambda r: "—" if r.tb_ok is None else "pass" if r.tb_ok else "**FAIL**")
    row("router DRVs", lambda r: "—" if r.drvs is None else str(r.drvs))
    row("kit DRC (all tables but density)", lambda r: r.drc if r.drc_ok else f"**{r.drc or '— (not run)'}**")
    row("NW.b1 well check", lambda r: r.well or "— (no switch well)")
    row("kit LVS (VDD, VDDV, VSS separate)", lambda r: r.lvs if r.lvs_ok else f"**{r.lvs or '— (not run)'}**")
    row("core area µm²", lambda r: fmt(r.core_area, digits=4))
    row("switch column share", lambda r: fmt(r.areas.get("switch", 0) / r.core_area, 100, " %") if r.core_area else "—")
    row("retention share (c2rret, rlat)", lambda r: fmt(r.areas.get("retention", 0) / r.core_area, 100, " %") if r.core_area else "—")
    row("data read back in order (active / after sleep)",
        lambda r: " / ".join("yes" if r.reads_ok.get(b) else "**no**" for b in ("active", "sleep")))
    env = measure.ENV
    row(f"environment reaction ps, producer Ain → Rin rise / fall, consumer Rout → Aout rise / fall (stated "
        f"{env.reaction('producer') * 1e12:.0f} / {env.reaction('consumer') * 1e12:.0f} ± "
        f"{measure.STEP * 1e12:.0f})", lambda r: " / ".join(fmt(g(r, f"active.{k}"), 1e12)
                                                           for k, *_ in measure.REACTIONS))
    row("cycle time ns", lambda r: fmt(g(r, "active.cycle"), 1e9))
    row("forward latency ns", lambda r: fmt(g(r, "active.latency"), 1e9))
    def penalty(r, base):         # cycle / latency of r against base, or — where either is not measured
        keys = ("active.cycle", "active.latency")
        if base is None or not all(g(x, k) for x in (r, base) for k in keys):
            return "—"
        return " / ".join(f"{(g(r, k) / g(base, k) - 1) * 100:+.1f} %" for k in keys)
    if ung and g(ung, "active.cycle"):
        row("delay penalty against ungated (cycle / latency)", lambda r: penalty(r, ung))
    row("switch's delay penalty against the same layout tied (cycle / latency)",
        lambda r: penalty(r, results.get(r.tag + TIED)))
    row("energy per handshake fJ (VDD, data random)", lambda r: fmt(g(r, "active.energy"), 1e15))
    row("idle leakage awake nW (tokens inside)", lambda r: fmt(g(r, "sleep.idle"), 1e9))
    row("tokens inside asleep (retained data: the LFSR's first words, as pushed)", lambda r: (
        f"{g(r, 'sleep.pushed'):.0f}: " + " ".join(f"{x:02x}" for x in measure.lfsr(int(g(r, 'sleep.pushed')))))
        if g(r, "sleep.pushed") and g(r, "sleep.standby") is not None else "—")
    row("standby leakage asleep nW (3rd quarter / 4th quarter of the sleep)",
        lambda r: f"{fmt(g(r, 'sleep.standby_early'), 1e9)} / {fmt(g(r, 'sleep.standby'), 1e9)}"
        if g(r, "sleep.standby") is not None else "—")
    row("VDDV asleep V (end of sleep, after the bench's bleed)", lambda r: fmt(g(r, "sleep.vddv_asleep")))
    row("wake-up: SLEEP low → VDDV at 95 % ns", lambda r: fmt(g(r, "sleep.wake"), 1e9))
    row("peak inrush current mA", lambda r: fmt(g(r, "sleep.inrush"), 1e3))
    row("transition energy pJ (sleep + wake)", lambda r: fmt(g(r, "sleep.transition"), 1e12))
    row("break-even idle time µs", lambda r: fmt(
        g(r, "sleep.transition") / (g(r, "sleep.idle") - g(r, "sleep.standby")), 1e6)
        if g(r, "sleep.transition") and g(r, "sleep.standby") is not None and g(r, "sleep.idle") > g(r, "sleep.standby")
        else "—")
    row("STA typ latency / cycle against ngspice (late-derated)", lambda r: (
        f"{r.sta['typ']['latency'] / (g(r, 'active.latency') * 1e9):.2f}× / "
        f"{r.sta['typ']['cycle'] / (g(r, 'active.cycle') * 1e9):.2f}×")
        if r.sta.get("typ") and g(r, "active.latency") and g(r, "active.cycle") else "—")
    L += _own_costs(results)
    L += _sta_section(results)
    L += ["", f"## Wall time per step ({STEP_TIME_NOTE})", "", "| step | " + " | ".join(cols) + " |",
          "|---|" + "---|" * len(cols)]
    steps = sorted({k for r in results.values() for k in r.times})
    for s_ in steps:
        L.append(f"| {s_} | " + " | ".join(step_time(results[c], s_) for c in cols) + " |")
    L += ["", "Layouts: " + ", ".join(dict.fromkeys(f"`{Path(r.gds).relative_to(ROOT)}`" for r in results.values()
                                                      if r.gds)) +
          " (built, not committed)."]
    if seqd:
        L += _sequencer_section(seqd, results)
    dens = {c: r.density for c, r in results.items() if r.density is not None}
    if dens:
        from adept_slice.block.density import density_table
        L += ["", density_table(dens).rstrip()]
    errs = [f"- {c}: {e}" for c, r in {**results, **seqd}.items() for e in r.errors]
    if errs:
        L += ["", "## Errors", ""] + errs
    out.write_text("\n".join(L) + "\n")
    if figures:
        save_figures(out, {**results, **seqd}, wall, cmd)
    return out


def block_figures(results: dict[str, "Result"], wall: float, previous: dict | None = None) -> dict:
    """The report's figures for reports/block_<case>.json: each block's (its bench figures, core area, STA at
    every corner, verdict), the gated blocks against the ungated one per flavour (penalties, core area), the
    sequencer's K = 4 against K = 1, the density rules failing after fill, the run's wall time (and that of the
    last run that made every step: `previous`, the figures the report kept before)."""
    F: dict = {"wall_s": round(wall, 1)}
    # the run's wall time counts against the budget of a block run only when it made every step: none found
    # cached but those another block of the same run made (a block measured again with VDDV tied shares the
    # layout steps of its gated block)
    base = lambda t: t.removesuffix(TIED)
    made_here = {(base(t), k) for t, r in results.items() for k in r.times if k not in r.cached}
    cached = sorted({f"{t}:{c}" for t, r in results.items() for c in r.cached if (base(t), c) not in made_here})
    made = len(made_here)
    if not cached and made:
        F["wall_s_full"] = round(wall, 1)
        F["wall_s_full_text"] = f"{len(results)} blocks, every step made in the run of {time.strftime('%Y-%m-%d')}"
    elif (previous or {}).get("wall_s_full") is not None:    # the last full run's figure stands, as measured
        F["wall_s_full"], F["wall_s_full_text"] = previous["wall_s_full"], previous.get("wall_s_full_text")
    else:
        F["wall_s_full"] = None
        F["wall_s_full_text"] = f"not measured: this run ({wall:.0f} s) found {len(cached)} step(s) cached"
    for tag, r in results.items():
        F[tag] = {**r.figures, "ok": r.ok, "core_area_um2": r.core_area,
                  "sta": {c: {k: s[k] for k in ("latency", "latency_slack", "cycle", "margin")}
                          for c, s in r.sta.items()}}
    ung = results.get("ungated")
    for tag, r in results.items():
        m = re.fullmatch(r"gated_(lv|hv)_n\d+", tag)
        if not m or ung is None:
            continue
        fl = m.group(1)
        for k in ("latency", "cycle"):
            x, y = r.figures.get(f"active.{k}"), ung.figures.get(f"active.{k}")
            F.setdefault("penalty", {}).setdefault(k, {})[fl] = x / y - 1 if x and y else None
        F.setdefault("area_ratio", {})[fl] = r.core_area / ung.core_area if r.core_area and ung.core_area else None
    for tag, r in results.items():       # the worst STA slacks over the corners (latency budget, bundling)
        m = re.fullmatch(r"gated_(lv|hv)_n\d+", tag)
        if m and r.sta:
            F.setdefault("sta_slack", {}).setdefault("latency", {})[m.group(1)] = \
                min(x["latency_slack"] for x in r.sta.values())
            F["sta_slack"].setdefault("bundling", {})[m.group(1)] = \
                min(float(v) for x in r.sta.values() for v in x["margin"].values())
    for tag, r in results.items():
        m = re.fullmatch(r"gated_(lv|hv)_n\d+_k4", tag)
        k1 = results.get(tag[:-1] + "1") if m else None
        if not m or k1 is None:
            continue
        for key, fig in (("inrush_ratio_k4", "sleep.inrush"), ("ready_ratio_k4", "sleep.ready")):
            x, y = r.figures.get(fig), k1.figures.get(fig)
            F.setdefault("seq", {}).setdefault(key, {})[m.group(1)] = x / y if x and y else None
    dens = {t: r.density for t, r in results.items() if r.density is not None}
    if dens:
        failed = sorted({rule for d in dens.values() for rule in d.failed})

        def span(rule):           # the failing rule's figure over the blocks it fails on
            xs = [x.measured for d in dens.values() for x in d.rules if x.rule == rule and x.status == "FAIL"
                  and x.measured is not None]
            n = sum(rule in d.failed for d in dens.values())
            return f"{rule} on {n} of {len(dens)}" + (f" ({min(xs):.1%}–{max(xs):.1%})" if xs else "")
        F["density"] = {"failing": len(failed), "failing_text": "; ".join(span(x) for x in failed) or "none",
                        "blocks": len(dens)}
    return F


def save_figures(md: Path, results: dict[str, "Result"], wall: float, cmd: str) -> Path:
    from adept_slice import figures
    return figures.save(md, block_figures(results, wall, figures.load(md.stem, md.parent)), cmd)


def _sta_section(results: dict[str, "Result"]) -> list[str]:
    """Static timing of each block at every corner of the specification, with the SDC and RC rules each run read."""
    cols = [c for c, r in results.items() if r.sta and not c.endswith(TIED)]
    if not cols:
        return []
    v = sdc.values()
    first = results[cols[0]].sta
    L = ["", "## Static timing at every corner", "",
         f"OpenSTA on the routed block, RC from OpenRCX (`extract_parasitics`) with the corner's rules, the kit's and "
         f"our Liberty of the corner, constrained by the block's SDC written from the specification (block/sdc.py): "
         f"`set_input_transition {v['input_transition']:g}` (ns, the bench ramp's 20–80 %), `set_load {v['load']:g}` "
         f"(pF, the reference load: {spec.value('reference_load.count')} × "
         f"{spec.value('reference_load.cell')}/{spec.value('reference_load.pin')}), `set_timing_derate -early "
         f"{v['derate_early']:g} -late {v['derate_late']:g}`, `set_disable_timing` on the loop-breaking arcs, "
         f"`set_max_delay {v['latency_max']:g}` Rin → Rout, and per stage with logic `{v['bundling']}` from its data "
         f"inputs to its latches at the stage's request delay timed early less {v['bundling_margin']:g} ns "
         "(OpenSTA does not report set_data_check on a block without clocks). Latency: Rin rising → Rout rising, "
         "late; cycle: 2·(forward + acknowledge) of the slowest neighbouring pair (acknowledge arcs from "
         "report_dcalc, late-derated); bundling margin: the worst bit's slack (≥ 0 needed). The SDC of each run: "
         f"`{Path(first['typ']['sdc']).parent.relative_to(BUILD.parent) if first.get('typ') else 'build/…'}/"
         "<top>_<corner>.sdc` of each block (built, not committed).", "",
         "| corner | RC rules (model) | " + " | ".join(f"{c}: latency / slack / cycle ns" for c in cols)
         + " | " + " | ".join(f"{c}: bundling 1 / 2 ns" for c in cols) + " |",
         "|---|---|" + "---|" * (2 * len(cols))]
    for k in KIT_CORNERS:
        if not all(k in results[c].sta for c in cols):
            continue
        rc = {Path(results[c].sta[k]["rc"]).name + f" ({results[c].sta[k]['rc_model']})" for c in cols}
        L.append(f"| {k} | {', '.join(sorted(rc))} | "
                 + " | ".join(f"{results[c].sta[k]['latency']:.3f} / {results[c].sta[k]['latency_slack']:.3f} / "
                              f"{results[c].sta[k]['cycle']:.3f}" for c in cols) + " | "
                 + " | ".join(" / ".join(f"{results[c].sta[k]['margin'][m]:.3f}" if float(
                     results[c].sta[k]['margin'][m]) >= 0 else f"**{results[c].sta[k]['margin'][m]:.3f}**"
                     for m in sorted(results[c].sta[k]["margin"])) for c in cols) + " |")
    return L


OWN = (("cycle time", "active.cycle"), ("forward latency", "active.latency"),
       ("energy per handshake", "active.energy"), ("idle leakage awake", "sleep.idle"))


def _own_costs(results: dict[str, Result]) -> list[str]:
    """Gating's own cost (each gated block against itself tied) apart from the cells' own effect (the tied block
    against the ungated and the kit-only FIFO), and the two together (gated against ungated)."""
    pairs = []
    for k in results:
        t = k + TIED
        if t not in results:
            continue
        pairs += [(f"gating: {k} against {t}", k, t)]
        pairs += [(f"cells: {t} against {b}", t, b) for b in ("ungated", "kitonly") if b in results]
        pairs += [(f"both: {k} against ungated", k, "ungated")] if "ungated" in results else []
    if not pairs:
        return []
    L = ["", "## Gating's own cost and the cells' own effect", "",
         "Each figure as the ratio of two blocks, minus one (+: the first is slower or costs more). Gating: the gated "
         f"block against the same layout with VDDV tied to VDD (switch and sleep control alone). Cells: that tied "
         "block against the ungated FIFO (lctl, dlhq_1) and the kit-only FIFO (what c2rret, rlat and the rest of "
         "the gated netlist give or cost without gating).", "",
         "| | " + " | ".join(n for n, _ in OWN) + " |", "|---|" + "---|" * len(OWN)]
    for name, a, b in pairs:
        cells = []
        for _, key in OWN:
            x, y = results[a].figures.get(key), results[b].figures.get(key)
            cells.append(f"{(x / y - 1) * 100:+.1f} %" if x and y else "—")
        L.append(f"| {name} | " + " | ".join(cells) + " |")
    return L


def _sequencer_section(seqd: dict[str, Result], plain: dict[str, Result]) -> list[str]:
    """Wake-up of the gated blocks with their slices in K groups behind a chain of seq stages, against K = 1 of
    the same flavour."""
    from adept_slice.block.measure import SUPPLY_R
    g = lambda r, k: r.figures.get(k)
    ks = sorted(seqd, key=lambda t: (t.rsplit("_k", 1)[0], int(t.rsplit("_k", 1)[1])))
    ref = {t: seqd.get(t.rsplit("_k", 1)[0] + "_k1") for t in ks}
    L = ["", "## Sleep sequencer in the block", "",
         "The gated blocks with their slices split into K groups of rows (hv: of row pairs), one `seq` stage per "
         "group in the switch column, after the slices of the group's first row "
         "(REQ from the previous stage's ACK, the first from the block's WAKE; the last ACK is "
         "READY). The environment sends no request and takes no token before READY. Sleep bench as above "
         "(VDDV collapsed by the bench's bleed), woken from 0 V; VDD through a "
         f"{SUPPLY_R:g} Ω supply path shared with an always-on neighbour (four inverters with the kit's "
         "sg13g2_inv_1 devices, toggling), whose supply droop is read. Target (specification, block.sequencer): "
         f"{spec.target('block.sequencer').says}, each against K = 1 of its own flavour.", "",
         "| | " + " | ".join(ks) + " |", "|---|" + "---|" * len(ks)]

    def row(name, fn):          # fn(result, the same flavour's K = 1)
        L.append(f"| {name} | " + " | ".join(fn(seqd[t], ref[t]) for t in ks) + " |")
    row("DRC / LVS", lambda r, _: f"{'clean' if r.drc_ok else '**' + r.drc + '**'} / "
                               f"{'match' if r.lvs_ok else '**' + r.lvs + '**'}")
    row("tokens read back in order after the wake-up", lambda r, _: "yes" if r.reads_ok.get("sleep") else "**no**")
    row("peak inrush current mA", lambda r, _: fmt(g(r, "sleep.inrush"), 1e3))
    row("inrush against K = 1", lambda r, k1: fmt(g(r, "sleep.inrush") / g(k1, "sleep.inrush"), digits=2) + "×"
        if k1 and g(r, "sleep.inrush") and g(k1, "sleep.inrush") else "—")
    row("wake-up: WAKE → VDDV at 95 % ns", lambda r, _: fmt(g(r, "sleep.wake"), 1e9))
    row("wake-up: WAKE → READY ns", lambda r, _: fmt(g(r, "sleep.ready"), 1e9))
    row("READY against K = 1", lambda r, k1: fmt(g(r, "sleep.ready") / g(k1, "sleep.ready"), digits=2) + "×"
        if k1 and g(r, "sleep.ready") and g(k1, "sleep.ready") else "—")
    row("neighbour's VDD droop mV (wake-up / awake, idle)", lambda r, _: f"{fmt(g(r, 'sleep.droop'), 1e3)} / "
                                                                     f"{fmt(g(r, 'sleep.droop_idle'), 1e3)}")
    row("transition energy pJ", lambda r, _: fmt(g(r, "sleep.transition"), 1e12))
    row("standby leakage nW", lambda r, _: fmt(g(r, "sleep.standby"), 1e9))
    return L


def block_case(case: str, flavours=("lv", "hv"), slices: int | None = None, jobs: int = 8, progress=print,
               cmd: str = "adept-slice block fifo4") -> tuple[Path, dict[str, Result]]:
    for f in flavours:
        check_input(case, f, slices)
    check_input(case, None, slices)
    n = slices or DEFAULT_SLICES
    variants = [Variant(case, "gated", f, n) for f in flavours] + [Variant(case, "ungated"), Variant(case, "kitonly")]
    # the sleep sequencer: each gated block's slices in K groups behind seq stages
    variants += [Variant(case, "gated", f, n, k) for f in flavours for k in SEQ_GROUPS]
    # the third baseline: each gated block with VDDV tied to VDD (its cells, no switch)
    runs = [(v, False) for v in variants] + [(Variant(case, "gated", f, n), True) for f in flavours]
    t0 = time.time()
    per = max(1, jobs // len(variants))

    def one(vt):
        v, tied = vt
        try:
            if v.groups:          # the sequencer study: wake-up only
                return run_variant(v, jobs=per, progress=progress, benches=("sleep",))
            if tied:
                r = run_variant(v, jobs=per, progress=progress, ideal=True)
                r.tag += TIED
                return r
            return run_variant(v, jobs=per, progress=progress, fill=True)
        except (BlockError, NotInstalled):          # bad input, or the kit, flow or a tool missing: no run at all
            raise
        except Exception as e:                      # a failing step is reported, not hidden
            r = Result(v.tag + (TIED if tied else ""))
            r.errors.append(f"{type(e).__name__}: {e}")
            progress(f"block {r.tag}: FAILED: {e}")
            return r
    with ThreadPoolExecutor(max_workers=len(runs)) as ex:
        results = {r.tag: r for r in ex.map(one, runs)}
    # a run in which a step crashed measured nothing there: its report goes beside the run, and the report and
    # figures of the last complete run stay as they are
    crashed = any(r.errors for r in results.values())
    out = BUILD / "block" / case / f"block_{case}.failed.md" if crashed else REPORTS / f"block_{case}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out = report(case, results, out, time.time() - t0, cmd, figures=not crashed)
    return out, results
