"""The sizing loop: the header slice count of the gated block, from post-layout numbers, for the lowest energy
per handshake within a delay-penalty target against the ungated block.

What it takes from Mutoh's method (seed 000): size the switch from the current the block draws while it works
and the supply drop its delay tolerates. Here both come from the extracted block itself:
1. activity current: the extracted ungated block under the producer/consumer environment, average and peak VDD
   current over the measured cycles (`active` bench);
2. droop sensitivity: the same block's cycle time at VDD and at VDD - dV (dV = 50 mV): s = (cycle(VDD - dV) /
   cycle(VDD) - 1) / dV per volt;
3. allowed drop dV_max = penalty / s, switch resistance R_max = dV_max / I_peak (the peak of the VDD current over
   the measured cycles: the average, tried first, gave N0 = 5 where 5 slices cost 76 %), slice count
   N0 = ceil(Ron(slice) / R_max) with Ron of one slice from its extracted bench (sim/switch.py, typ);
then the loop measures: each round places, routes, signs off and extracts the gated block with N slices and
measures cycle time, first-token latency and energy per handshake (`active` bench), and the same layout again
with VDDV tied to VDD (a switch of no resistance); the switch's penalty is the worse of the cycle-time and
latency ratios between the two. That is what the slice count controls: measured first against the ungated
block, the gated FIFO was 76 % slower with 5 slices and still 55 % with 19, most of it the retention cells'
own delay (c2ret, rlat against lctl, dlhq), which no slice count removes; the report gives that total too. A slice count that misses the penalty is raised
(to N·penalty/target, bounded), one that meets it is lowered by bisection towards the largest count known to miss, while the energy
per handshake does not rise; the loop stops when the bracket closes (adjacent counts), after MAX_ROUNDS, or
when a count repeats. The winner then gets the full measurement (sleep bench: standby leakage, wake-up,
inrush, transition energy, break-even). Device widths of the cells are not varied (unmet.md says so).
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice.block.run import FLAVOURS, Result, Variant, fmt, run_variant
from adept_slice.paths import REPORTS

MAX_ROUNDS = 6
DV = 0.05


@dataclass
class Round:
    n: int
    result: Result
    penalty: float | None           # the switch's: against the same layout with VDDV tied to VDD
    energy: float | None
    meets: bool
    seconds: float
    total: float | None = None      # against the ungated block (retention cells and switch together)


@dataclass
class LoopResult:
    flavour: str
    penalty_target: float
    n0: int
    estimate: dict
    rounds: list[Round] = field(default_factory=list)
    winner: Round | None = None
    stop: str = ""


def _penalty(r: Result, base: Result) -> float | None:
    c, l = r.figures.get("active.cycle"), r.figures.get("active.latency")
    cb, lb = base.figures.get("active.cycle"), base.figures.get("active.latency")
    if not (c and l and cb and lb):
        return None
    return max(c / cb, l / lb) - 1


def _with_ideal(case: str, flavour: str, n: int, jobs: int, progress, benches) -> tuple[Result, Result]:
    """The gated block with n slices measured as it is and with VDDV tied to VDD, side by side (the layout
    steps are shared: the second waits for the first's, then both benches run at once)."""
    from concurrent.futures import ThreadPoolExecutor
    v = Variant(case, "gated", flavour, n)
    run_variant(v, jobs=jobs, progress=progress, benches=())
    with ThreadPoolExecutor(max_workers=2) as ex:
        a = ex.submit(run_variant, v, jobs, progress, benches)
        b = ex.submit(run_variant, v, jobs, progress, ("active",), None, True)
        return a.result(), b.result()


def slice_ron(slice_cell: str) -> float:
    from adept_slice.sim.switch import measure, slice_pex
    pex, top, _ = slice_pex(slice_cell)
    return measure(pex, top, "tt", cap=False)["ron"]


def estimate(base: Result, droop: Result, penalty: float, slice_cell: str) -> tuple[int, dict]:
    """Mutoh-style first size from the ungated block's current and its measured droop sensitivity."""
    from adept_slice.sim.spice import LIB_CORNERS
    v = LIB_CORNERS["typ"].vdd
    cyc, cyc_low = base.figures["active.cycle"], droop.figures["active.cycle"]
    s = (cyc_low / cyc - 1) / DV
    i_avg, i_peak = base.figures["active.i_avg"], base.figures["active.i_peak"]
    dv_max = penalty / s
    r_max = dv_max / i_peak                 # Mutoh: the switch carries the block's peak current
    ron = slice_ron(slice_cell)
    n0 = max(1, math.ceil(ron / r_max))
    return n0, {"vdd": v, "sensitivity_per_V": s, "i_avg": i_avg, "i_peak": base.figures.get("active.i_peak"),
                "dv_max": dv_max, "r_max": r_max, "ron_slice": ron}


def run_loop(case: str, penalty: float, flavour: str, base: Result, droop: Result, jobs: int = 8,
             progress=print, max_rounds: int = MAX_ROUNDS, benches=("active",), start: int | None = None) -> LoopResult:
    """start: begin the search there instead of at the estimate (a short run of the loop, as the tests do)."""
    slice_cell = FLAVOURS[flavour]
    n0, est = estimate(base, droop, penalty, slice_cell)
    lr = LoopResult(flavour, penalty, n0, est)
    seen: dict[int, Round] = {}

    unit = 2 if flavour == "hv" else 1     # hv slices go in row pairs: the search counts pairs

    def evaluate(m: int) -> Round:
        n = m * unit
        if n in seen:
            return seen[n]
        t0 = time.time()
        res, ideal = _with_ideal(case, flavour, n, jobs, progress, benches)
        p = _penalty(res, ideal)
        rd = Round(n, res, p, res.figures.get("active.energy"), res.ok and p is not None and p <= penalty,
                   time.time() - t0, _penalty(res, base))
        seen[n] = rd
        lr.rounds.append(rd)
        progress(f"loop {flavour} p{penalty:.2f}: N = {n}: switch penalty {p if p is None else round(p * 100, 2)} %, "
                 f"energy {rd.energy}, {'meets' if rd.meets else 'misses'}")
        return rd

    lr.stop = search(math.ceil((start or n0) / unit), evaluate, max_rounds, target=penalty)
    if unit > 1:
        lr.stop += " (counted in row pairs of slices)"
    meeting = [r for r in lr.rounds if r.meets and r.energy]
    if meeting:
        lr.winner = min(meeting, key=lambda r: (r.energy, r.n))
    return lr


def search(n0: int, evaluate, max_rounds: int = MAX_ROUNDS, target: float | None = None) -> str:
    """The slice-count search: evaluate(n) -> an object with .meets and .energy (and .penalty). Until a count
    meets the target, raise it: to n·penalty/target when the penalty is known (the switch's share of the delay
    goes as 1/N), at least n + 1 and at most 4n, else by x1.5; then bisect between the largest count known to miss and the smallest known to meet;
    stop when the bracket closes, when a smaller count that meets costs more energy, when a count repeats, or
    after max_rounds. Returns the stop reason."""
    seen = {}
    lo_miss, hi_meet = 0, None            # largest count known to miss, smallest known to meet
    n = n0
    for _ in range(max_rounds):
        rd = seen[n] = evaluate(n)
        if rd.meets:
            if hi_meet is not None and rd.energy and seen[hi_meet].energy and rd.energy > seen[hi_meet].energy:
                return f"N = {n} meets but costs more energy than N = {hi_meet}"
            hi_meet = n if hi_meet is None or n < hi_meet else hi_meet
        else:
            lo_miss = max(lo_miss, n)
        if hi_meet is not None and hi_meet - lo_miss <= 1:
            return f"bracket closed: N = {lo_miss} misses, N = {hi_meet} meets" if lo_miss else \
                f"N = {hi_meet} meets and is the smallest count"
        p = getattr(rd, "penalty", None)
        if hi_meet is not None:
            nxt = (lo_miss + hi_meet) // 2
        elif target and p and p > 0:
            nxt = min(4 * n, max(n + 1, math.ceil(n * p / target)))
        else:
            nxt = max(n + 1, math.ceil(n * 1.5))
        if nxt in seen:
            return f"N = {nxt} already measured"
        n = nxt
    return f"round limit ({max_rounds})"


def halved(case: str, lr: LoopResult, base: Result, jobs: int = 8, progress=print) -> Round | None:
    """The winner with half its slices: must miss the penalty (the loop's check has teeth)."""
    if lr.winner is None or lr.winner.n < (4 if lr.flavour == "hv" else 2):
        return None
    unit = 2 if lr.flavour == "hv" else 1          # hv slices come in row pairs
    n = max(unit, lr.winner.n // 2 // unit * unit)
    res, ideal = _with_ideal(case, lr.flavour, n, jobs, progress, ("active",))
    p = _penalty(res, ideal)
    return Round(n, res, p, res.figures.get("active.energy"), res.ok and p is not None and p <= lr.penalty_target, 0,
                 _penalty(res, base))


def report_path(case: str, penalty: float) -> Path:
    return REPORTS / f"loop_{case}_p{round(penalty * 100):02d}.md"


def write_report(case: str, penalty: float, loops: list[LoopResult], base: Result, kit: Result | None,
                 cmd: str, wall: float, out: Path | None = None) -> Path:
    out = out or report_path(case, penalty)
    L = [f"# Sizing loop: {case}, delay penalty ≤ {penalty * 100:.0f} %", "",
         f"Generated by `{cmd}` (wall time {wall:.0f} s). Method and stop rules: adept_slice/block/loop.py "
         "(Mutoh's first size from the extracted ungated block's current and droop sensitivity, then measured "
         "rounds on the routed, extracted gated block). Switch penalty = worse of cycle time and forward latency "
         "against the same layout with VDDV tied to VDD (the target applies to it); total = the same against the "
         "ungated FIFO (retention cells and switch); energy = VDD energy per handshake, data random (typ).", ""]
    for lr in loops:
        e = lr.estimate
        L += [f"## {lr.flavour} slices ({FLAVOURS[lr.flavour]})", "",
              f"First size: activity current {fmt(e['i_avg'], 1e6)} µA (peak {fmt(e['i_peak'], 1e3)} mA), droop "
              f"sensitivity {fmt(e['sensitivity_per_V'], 100)} %/V, allowed drop {fmt(e['dv_max'], 1e3)} mV, "
              f"switch ≤ {fmt(e['r_max'])} Ω, slice Ron {fmt(e['ron_slice'])} Ω → N0 = {lr.n0}.", "",
              "| round | N | switch penalty % | total penalty % | cycle ns | latency ns | energy fJ | DRC | LVS | meets "
              "| wall s |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for i, r in enumerate(lr.rounds, 1):
            f = r.result.figures
            L.append(f"| {i} | {r.n} | {fmt(r.penalty, 100)} | {fmt(r.total, 100)} | {fmt(f.get('active.cycle'), 1e9)} | "
                     f"{fmt(f.get('active.latency'), 1e9)} | {fmt(r.energy, 1e15)} | "
                     f"{'clean' if r.result.drc_ok else '**' + r.result.drc + '**'} | "
                     f"{'match' if r.result.lvs_ok else '**fail**'} | {'yes' if r.meets else 'no'} | {r.seconds:.0f} |")
        L += ["", f"Stop: {lr.stop}. Winner: " + (f"N = {lr.winner.n}." if lr.winner else "**none meets the target**."),
              ""]
    L += ["## Winners against the baselines", "",
          "| | " + " | ".join(f"{lr.flavour} N = {lr.winner.n}" if lr.winner else f"{lr.flavour}: none"
                              for lr in loops) + " | ungated | kit-only |",
          "|---|" + "---|" * (len(loops) + 2)]
    cols = [lr.winner.result if lr.winner else None for lr in loops] + [base, kit]
    for name, key, scale in (("cycle time ns", "active.cycle", 1e9), ("latency ns", "active.latency", 1e9),
                             ("energy per handshake fJ", "active.energy", 1e15),
                             ("idle leakage nW", "sleep.idle", 1e9), ("standby leakage nW", "sleep.standby", 1e9),
                             ("wake-up ns", "sleep.wake", 1e9), ("inrush mA", "sleep.inrush", 1e3),
                             ("transition energy pJ", "sleep.transition", 1e12)):
        L.append(f"| {name} | " + " | ".join(fmt(c.figures.get(key) if c else None, scale) for c in cols) + " |")
    L.append("| core area µm² | " + " | ".join(fmt(c.core_area if c else None, 1, digits=4) for c in cols) + " |")
    out.write_text("\n".join(L) + "\n")
    return out


def _state_file(case: str, penalty: float) -> Path:
    from adept_slice.paths import BUILD
    return BUILD / "loop" / f"{case}_p{round(penalty * 100):02d}.json"


def run_case(case: str, penalty: float, flavours=("lv", "hv"), jobs: int = 8, progress=print,
             max_rounds: int = MAX_ROUNDS) -> list[Path]:
    """The loop for one penalty target and the given flavours; the baselines measured first (cached)."""
    import json
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import asdict
    from adept_slice.block.run import check_input
    from adept_slice.sim.spice import LIB_CORNERS
    for f in flavours:
        check_input(case, f, None)
    if not 0 < penalty < 1:
        raise ValueError(f"the delay penalty is a fraction between 0 and 1 (0.05 = 5 %), not {penalty}")
    t0 = time.time()
    v = LIB_CORNERS["typ"].vdd
    per = max(1, jobs // 3)
    with ThreadPoolExecutor(max_workers=3) as ex:
        fb = ex.submit(run_variant, Variant(case, "ungated"), per, progress)
        fd = ex.submit(run_variant, Variant(case, "ungated"), per, progress, ("active",), v - DV)
        fk = ex.submit(run_variant, Variant(case, "kitonly"), per, progress)
        base, droop, kit = fb.result(), fd.result(), fk.result()
    need = ("active.cycle", "active.latency", "active.energy", "active.i_avg")
    missing = [k for k in need if base.figures.get(k) is None] + \
        [f"{k} at {v - DV:.2f} V" for k in need[:1] if droop.figures.get(k) is None]
    if missing or not base.ok:
        raise RuntimeError(f"the ungated baseline did not measure {', '.join(missing) or 'cleanly'} "
                           f"({'; '.join(base.errors) or 'see build/block/' + case + '/ungated'})")
    per = max(1, jobs // len(flavours))
    with ThreadPoolExecutor(max_workers=len(flavours)) as ex:
        loops = list(ex.map(lambda f: run_loop(case, penalty, f, base, droop, per, progress, max_rounds), flavours))
    halves = {}
    for lr in loops:
        if lr.winner:
            # the winner measured in full (the sleep bench), and the winner with half its slices
            lr.winner.result = run_variant(Variant(case, "gated", lr.flavour, lr.winner.n), jobs, progress)
            halves[lr.flavour] = halved(case, lr, base, jobs, progress)
    cmd = f"adept-slice loop {case} --penalty {penalty:g}" + (f" --rounds {max_rounds}" if max_rounds != MAX_ROUNDS else "")
    out = write_report(case, penalty, loops, base, kit, cmd, time.time() - t0)
    with out.open("a") as f:
        f.write("\n## The winner with half its slices\n\n| flavour | N | switch penalty % | meets |\n|---|---|---|---|\n")
        for fl, h in halves.items():
            if h:
                f.write(f"| {fl} | {h.n} | {fmt(h.penalty, 100)} | {'yes' if h.meets else 'no (as it should)'} |\n")
    st = _state_file(case, penalty)
    st.parent.mkdir(parents=True, exist_ok=True)
    st.write_text(json.dumps({lr.flavour: (asdict(lr.winner.result) if lr.winner else None) for lr in loops},
                             default=str))
    return [out]


def rerun_case(case: str, penalty: float, flavour: str, progress=print):
    """The loop winner's benches rerun in a fresh ngspice from a self-contained deck directory."""
    import json
    from adept_slice.block.rerun import compare, make_decks
    from adept_slice.paths import BUILD
    from adept_slice.verify.kit import kit_env
    st = _state_file(case, penalty)
    if not st.is_file():
        raise ValueError(f"no loop result for {case} at {penalty:g}: run 'adept-slice loop {case} --penalty {penalty:g}'")
    win = json.loads(st.read_text()).get(flavour)
    if not win:
        raise ValueError(f"the loop found no winner for {flavour} slices at {penalty:g}")
    step_dir = BUILD / "block" / case / win["tag"]
    out = BUILD / "rerun" / f"{case}_p{round(penalty * 100):02d}_{flavour}"
    decks = make_decks(step_dir, out)
    progress(f"rerun: {len(decks)} decks in {out}")
    return compare(win["figures"], decks, kit_env()), out
