"""The sizing loop: the header slice count of the gated block, from post-layout numbers, for the lowest energy
per handshake within a delay-penalty target against the ungated block.

What it takes from the method of Mutoh et al., "Design method of MTCMOS power switch for low-voltage high-speed LSIs", as "Physical Design Methodology of Power Gating Circuits for Standard-Cell-Based Design" (DAC 2006) applies it in section 4.1, Design Flow: size the switch from the current the block draws while it works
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
own delay (then c2ret behind kit reset gates, rlat, against lctl, dlhq; c2rret's core output now carries the
requests, and the rest is the last stage's held output), which no slice count removes; the report gives that
total too.
The search measures up to WIDTH counts side by side per round (each on its share of the cores): the first round
the first size and its halves and quarters (the first size is a bound: the block's own VDDV capacitance carries
much of the peak), then a count that misses is raised (to N·penalty/target, bounded) and a bracket between the
largest count known to miss and the smallest known to meet is split into WIDTH + 1 parts; the loop stops when the
bracket closes (adjacent counts), when a smaller count that meets costs more energy, or after MAX_ROUNDS rounds.
The winner (the lowest energy among the counts that meet) then gets the full measurement (sleep bench: standby
leakage, wake-up, inrush, transition energy, break-even). Device widths of the cells are not varied (unmet.md says so).
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from adept_slice import spec
from adept_slice.block.run import FLAVOURS, STEP_TIME_NOTE, Result, Variant, fmt, run_variant, step_time
from adept_slice.paths import REPORTS

MAX_ROUNDS = spec.value("loop.max_rounds")
WIDTH = spec.value("loop.width")        # slice counts measured side by side in one round of the search
PENALTIES = tuple(spec.value("loop.penalties"))
# the steps of a round in the report's wall-time table (block/run.py names them)
STEP_COLUMNS = ("verilog_tb", "pnr", "signoff", "extract", "sta", "spice_active", "spice_active_ideal")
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
    iteration: int = 0              # the search round it was measured in (a round measures counts side by side)


@dataclass
class LoopResult:
    flavour: str
    penalty_target: float
    n0: int
    estimate: dict
    rounds: list[Round] = field(default_factory=list)
    winner: Round | None = None
    stop: str = ""
    jobs_per_count: int = 1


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
    layout = run_variant(v, jobs=jobs, progress=progress, benches=())
    with ThreadPoolExecutor(max_workers=2) as ex:
        a = ex.submit(run_variant, v, jobs, progress, benches)
        b = ex.submit(run_variant, v, jobs, progress, ("active",), None, True)
        res, ideal = a.result(), b.result()
    keep_times(res, layout)           # the layout steps ran in the first call; the second found them cached
    return res, ideal


def keep_times(res: Result, earlier: Result) -> None:
    """Step times of an earlier call on the same block into res where res found the step cached."""
    for k, t in earlier.times.items():
        if t and not res.times.get(k):
            res.times[k] = t
    for k, t in earlier.made.items():
        res.made.setdefault(k, t)


def measured_counts(case: str, flavour: str) -> list[int]:
    """Slice counts of a flavour whose active bench and its VDDV-tied reference ran before (another penalty's
    loop, an earlier run): the search takes them first, at the cost of reading their cache (a count whose
    inputs changed since is measured again, as any other)."""
    from adept_slice.paths import BUILD
    out = []
    for d in (BUILD / "block" / case).glob(f"gated_{flavour}_n*"):
        m = re.fullmatch(rf"gated_{flavour}_n(\d+)", d.name)
        if m and all((d / s / "step.json").is_file() for s in ("spice_active", "spice_active_ideal")):
            out.append(int(m.group(1)))
    return sorted(out)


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
             progress=print, max_rounds: int = MAX_ROUNDS, benches=("active",), start: int | None = None,
             width: int = WIDTH) -> LoopResult:
    """start: begin the search there instead of at the estimate (a short run of the loop, as the tests do).
    width: slice counts measured side by side per round (each gets jobs // width of the cores)."""
    slice_cell = FLAVOURS[flavour]
    n0, est = estimate(base, droop, penalty, slice_cell)
    per = max(1, math.ceil(jobs / max(1, width)))
    lr = LoopResult(flavour, penalty, n0, est, jobs_per_count=per)
    seen: dict[int, Round] = {}
    now = {"round": 0}

    unit = 2 if flavour == "hv" else 1     # hv slices go in row pairs: the search counts pairs

    def on_round(k, counts):
        now["round"] = k
        now["counts"] = len(counts)
        progress(f"loop {flavour} p{penalty:.2f}: round {k}: N = {', '.join(str(c * unit) for c in counts)}")

    def evaluate(m: int) -> Round:
        n = m * unit
        if n in seen:
            return seen[n]
        t0 = time.time()
        # this round's counts share the flavour's cores (a round of one count gets them all)
        res, ideal = _with_ideal(case, flavour, n, max(per, jobs // max(1, now.get("counts", width))), progress,
                                 benches)
        res.times.update({k: t for k, t in ideal.times.items() if k.endswith("_ideal")})
        res.made.update({k: t for k, t in ideal.made.items() if k.endswith("_ideal")})
        p = _penalty(res, ideal)
        rd = Round(n, res, p, res.figures.get("active.energy"), res.ok and p is not None and p <= penalty,
                   time.time() - t0, _penalty(res, base), now["round"])
        seen[n] = rd
        lr.rounds.append(rd)
        progress(f"loop {flavour} p{penalty:.2f}: N = {n}: switch penalty {p if p is None else round(p * 100, 2)} %, "
                 f"energy {rd.energy}, {'meets' if rd.meets else 'misses'}")
        return rd

    known = [] if start else [n // unit for n in measured_counts(case, flavour) if n % unit == 0]
    lr.stop = search(math.ceil((start or n0) / unit), evaluate, max_rounds, target=penalty, width=width,
                     on_round=on_round, known=known)
    lr.rounds.sort(key=lambda r: (r.iteration, -r.n))
    if unit > 1:
        lr.stop += " (counted in row pairs of slices)"
    meeting = [r for r in lr.rounds if r.meets and r.energy]
    if meeting:
        lr.winner = min(meeting, key=lambda r: (r.energy, r.n))
    return lr


def search(n0: int, evaluate, max_rounds: int = MAX_ROUNDS, target: float | None = None, width: int = 1,
           on_round=None, known=()) -> str:
    """The slice-count search. evaluate(n) -> an object with .meets and .energy (and .penalty); each round
    evaluates up to `width` counts side by side (evaluate is called from that many threads).
    Until a count meets the target, raise it: to n·penalty/target when the penalty is known (the switch's share
    of the delay goes as 1/N), at least n + 1 and at most 4n, else by x1.5; the first round, with nothing known,
    also tries n0/2, n0/4, ... (the first size is a bound from the block's peak current, which its own VDDV
    capacitance softens). With a bracket (the largest count known to miss, the smallest known to meet) a round
    splits it into width + 1 parts. Stops when the bracket closes (adjacent counts), when a smaller count that
    meets costs more energy than a larger one that meets, when no new count is left to try, or after
    max_rounds. on_round(k, counts) is told each round's counts before they run. known: counts measured before
    (by another run of the loop: their steps are cached), evaluated first as round 0, which does not count
    towards max_rounds; the first round then starts from what they tell. Returns the stop reason."""
    from concurrent.futures import ThreadPoolExecutor
    seen = {}
    width = max(1, width)

    def bracket():
        miss = [n for n, r in seen.items() if not r.meets]
        meet = [n for n, r in seen.items() if r.meets]
        return max(miss, default=0), min(meet, default=None)

    def energy_rises():
        meet = sorted((n, r.energy) for n, r in seen.items() if r.meets and r.energy)
        for (a, ea), (b, eb) in zip(meet, meet[1:]):
            if ea > eb:
                return f"N = {a} meets but costs more energy than N = {b}"
        return None

    def plan():
        lo_miss, hi_meet = bracket()
        if hi_meet is not None:
            span = hi_meet - lo_miss
            nxt = {lo_miss + max(1, round(span * k / (width + 1))) for k in range(1, width + 1)}
            return sorted({n for n in nxt if lo_miss < n < hi_meet} - set(seen), reverse=True)
        rd = seen[lo_miss]
        p = getattr(rd, "penalty", None)
        if target and p and p > 0:
            first = min(4 * lo_miss, max(lo_miss + 1, math.ceil(lo_miss * p / target)))
        else:
            first = max(lo_miss + 1, math.ceil(lo_miss * 1.5))
        return sorted({first + k * max(1, first // 2) for k in range(width)} - set(seen), reverse=True)

    def closed():
        lo_miss, hi_meet = bracket()
        why = energy_rises()
        if why:
            return why
        if hi_meet is not None and hi_meet - lo_miss <= 1:
            return f"bracket closed: N = {lo_miss} misses, N = {hi_meet} meets" if lo_miss else \
                f"N = {hi_meet} meets and is the smallest count"
        return None

    batch = [n0] + [m for m in (math.ceil(n0 / 2 ** k) for k in range(1, width)) if m < n0]
    batch = sorted(set(batch), reverse=True)
    with ThreadPoolExecutor(width) as ex:
        known = sorted(set(known), reverse=True)
        if known:
            if on_round:
                on_round(0, known)
            for n, rd in zip(known, ex.map(evaluate, known)):
                seen[n] = rd
            why = closed()
            if why:
                return why
            batch = plan()                # the known counts give a bracket or a count to raise from
        for k in range(1, max_rounds + 1):
            if not batch:
                return "no count left to try"
            if on_round:
                on_round(k, batch)
            for n, rd in zip(batch, ex.map(evaluate, batch)):
                seen[n] = rd
            why = closed()
            if why:
                return why
            batch = plan()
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


def _reads(res: Result) -> str:
    """Whether the active bench read every datum back in order (a starved switch can corrupt the block: then
    its cycle and latency figures are those of a failing block)."""
    ok = res.reads_ok.get("active")
    return "—" if ok is None else ("in order" if ok else "**wrong**")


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
         "ungated FIFO (retention cells and switch); energy = VDD energy per handshake, data random (typ). Round 0: "
         "counts an earlier run measured (another penalty's loop; cached), taken first.", ""]
    for lr in loops:
        e = lr.estimate
        L += [f"## {lr.flavour} slices ({FLAVOURS[lr.flavour]})", "",
              f"First size: activity current {fmt(e['i_avg'], 1e6)} µA (peak {fmt(e['i_peak'], 1e3)} mA), droop "
              f"sensitivity {fmt(e['sensitivity_per_V'], 100)} %/V, allowed drop {fmt(e['dv_max'], 1e3)} mV, "
              f"switch ≤ {fmt(e['r_max'])} Ω, slice Ron {fmt(e['ron_slice'])} Ω → N0 = {lr.n0}.", "",
              "| round | N | switch penalty % | total penalty % | cycle ns | latency ns | energy fJ | DRC | LVS | data read "
              "back | meets | wall s |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in lr.rounds:
            f = r.result.figures
            L.append(f"| {r.iteration} | {r.n} | {fmt(r.penalty, 100)} | {fmt(r.total, 100)} | {fmt(f.get('active.cycle'), 1e9)} | "
                     f"{fmt(f.get('active.latency'), 1e9)} | {fmt(r.energy, 1e15)} | "
                     f"{'clean' if r.result.drc_ok else '**' + r.result.drc + '**'} | "
                     f"{'match' if r.result.lvs_ok else '**fail**'} | {_reads(r.result)} | {'yes' if r.meets else 'no'} | "
                     f"{r.seconds:.0f} |")
        L += ["", f"Stop: {lr.stop}. Winner: " + (f"N = {lr.winner.n}." if lr.winner else "**none meets the target**."),
              ""]
        steps = [k for k in STEP_COLUMNS if any(k in r.result.times for r in lr.rounds)]
        if steps:
            L += [f"Wall time per step ({STEP_TIME_NOTE}; a round's counts run side by side with {lr.jobs_per_count} "
                  f"threads each for P&R and DRC, beside the other flavour's search; DRC/LVS run beside extraction "
                  f"and the benches, so a count's wall time is not their sum):", "",
                  "| round | N | " + " | ".join(steps) + " | round wall s |", "|---|---|" + "---|" * (len(steps) + 1)]
            for r in lr.rounds:
                L.append(f"| {r.iteration} | {r.n} | " + " | ".join(step_time(r.result, k) for k in steps)
                         + f" | {r.seconds:.0f} |")
            L.append("")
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
             max_rounds: int = MAX_ROUNDS, width: int = WIDTH) -> list[Path]:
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
        loops = list(ex.map(lambda f: run_loop(case, penalty, f, base, droop, per, progress, max_rounds,
                                               width=width), flavours))
    halves = {}
    for lr in loops:
        if lr.winner:
            # the winner measured in full (the sleep bench), and the winner with half its slices
            full = run_variant(Variant(case, "gated", lr.flavour, lr.winner.n), jobs, progress)
            keep_times(full, lr.winner.result)
            lr.winner.result = full
            halves[lr.flavour] = halved(case, lr, base, jobs, progress)
    cmd = f"adept-slice loop {case} --penalty {penalty:g}" + (f" --rounds {max_rounds}" if max_rounds != MAX_ROUNDS else "") \
        + (f" --width {width}" if width != WIDTH else "")
    out = write_report(case, penalty, loops, base, kit, cmd, time.time() - t0)
    with out.open("a") as f:
        f.write("\n## The winner with half its slices\n\n| flavour | N | switch penalty % | data read back | meets |\n"
                "|---|---|---|---|---|\n")
        for fl, h in halves.items():
            if h is None:
                f.write(f"| {fl} | — | — | — | — (the winner is the smallest block of its flavour: nothing to halve) |\n")
            else:
                pen = fmt(h.penalty, 100) if h.penalty is not None else \
                    "— (its active bench ended before the handshakes it counts: far slower)"
                f.write(f"| {fl} | {h.n} | {pen} | {_reads(h.result)} | {'yes' if h.meets else 'no (as it should)'} |\n")
    st = _state_file(case, penalty)
    st.parent.mkdir(parents=True, exist_ok=True)
    st.write_text(json.dumps({lr.flavour: (asdict(lr.winner.result) if lr.winner else None) for lr in loops},
                             default=str))
    save_figures(out, loops, halves, time.time() - t0, cmd)
    return [out]


def loop_figures(loops: list[LoopResult], halves: dict, wall: float) -> dict:
    """The report's figures for reports/loop_<case>_pNN.json: wall time of the whole penalty and of the longest
    count this run's search measured (round 0 takes counts of earlier runs), each flavour's winner (count, switch
    and total penalty, energy) and its halved count."""
    F: dict = {"wall_s": round(wall, 1)}
    made = [r.seconds for lr in loops for r in lr.rounds if r.iteration > 0]   # round 0: counts of earlier runs
    F["count_wall_max_s"] = round(max(made), 1) if made else None
    F["counts_measured"] = len(made)
    for lr in loops:
        w = lr.winner
        F.setdefault("winner", {})[lr.flavour] = {"n": w.n, "penalty": w.penalty, "total": w.total,
                                                  "energy": w.energy} if w else {"n": None}
        F.setdefault("rounds", {})[lr.flavour] = max((r.iteration for r in lr.rounds), default=0)
        h = halves.get(lr.flavour)
        if h is not None:
            F.setdefault("halved", {})[lr.flavour] = {"n": h.n, "penalty": h.penalty, "meets": h.meets}
    return F


def save_figures(md: Path, loops: list[LoopResult], halves: dict, wall: float, cmd: str) -> Path:
    from adept_slice import figures
    return figures.save(md, loop_figures(loops, halves, wall), cmd)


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
