"""The block report's figures held to a simulation of their own.

`reports/block_<case>.json` and the table of `.md` (energy per handshake, cycle time, forward latency, peak supply
current running, idle leakage awake, standby leakage asleep, wake-up time, peak inrush current, transition
energy, break-even idle time, core area) and what `block/measure.py` and the report compute now are held to two
ngspice runs written here on the same extracted block. They share no deck, stimulus or measurement with
`block/measure.py`; they read the extracted netlist, the kit's cells, the specification's reference load, and the
reactions the block bench's environment states (so that cycle time and latency compare) and the workload it
defines (the data source's LFSR taps and seed, `block/measure.py` TAPS and SEED):

- a sleep run, typ: power-up and reset, two tokens pushed with the consumer stalled, a quiet window awake
  (idle, 0.6 to 1.0 µs), SLEEP_B low and SLEEP high, VDDV pulled to ground by a bleed of this bench (50 ohm,
  where the block bench's is 100), standby 2 to 4 µs into the sleep read in two halves that must agree, SLEEP
  low (wake-up, inrush, transition energy), SLEEP_B high after the wake window; and an active run beside it:
  from power-up, producer and consumer free-running to the ninth acknowledge (time step at most 20 ps; in one
  run after the sleep the simulator once stopped on a time step too small as the free run began);
- the block's supply current metered by a 0 V source in series with its VDD pin (not the supply source);
- an environment of its own (XSPICE producer, consumer and data source: the words of the maximal-length LFSR
  x^8 + x^6 + x^5 + x^4 + 1 from 1 which the report's figures are taken with, changing after the producer
  withdraws its request), the outputs loaded by the specification's reference load (kit inverters on a supply
  of their own);
- energy per handshake, cycle time and peak current over Ain's rises 2 to 8 of the free run, as the figures are
  defined (the energy per handshake rises over the first handshakes as the pipeline fills, 1.29 to 1.69 pJ: a
  window of other handshakes is another figure); transition energy over windows of its own length (120 ns),
  each less the leakage of its state; wake-up from SLEEP's own 99 % crossing to VDDV's 95 % crossing;
  break-even idle time recomputed from these runs' figures: transition energy over (idle − standby);
- core area from the routed DEF's rows and the kit LEF's site.

Every figure is compared within `tolerance.block_resim`, either way. Not held here: the tied, ungated,
kit-only and sequenced blocks and the hv block (the tests route only the lv gated block), the penalties and
ratios between blocks, the sequencer's figures, STA."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from adept_slice import spec
from adept_slice.paths import REPORTS
from adept_slice.block.measure import SEED, TAPS   # the workload: the data source's LFSR (bits TAPS into bit 0)
from adept_slice.sim.pex import ports
from adept_slice.sim.spice import FANOUT, LIB_CORNERS, REF_LOAD, header, kit_cell_flat, load_pf, run
# CheckError: a figure or report that cannot be read: the check fails (never a pass)
from adept_slice.sim.switchcheck import CheckError, report_figures

# our figure -> (what it is, the key of the block report's json, unit, scale from SI)
FIGURES = {"energy": ("energy per handshake", "active.energy", "fJ", 1e15),
           "cycle": ("cycle time", "active.cycle", "ns", 1e9),
           "latency": ("forward latency", "active.latency", "ns", 1e9),
           "i_peak": ("peak supply current running", "active.i_peak", "mA", 1e3),
           "idle": ("idle leakage awake", "sleep.idle", "nW", 1e9),
           "standby": ("standby leakage asleep", "sleep.standby", "nW", 1e9),
           "wake": ("wake-up time", "sleep.wake", "ns", 1e9),
           "inrush": ("peak inrush current", "sleep.inrush", "mA", 1e3),
           "transition": ("transition energy", "sleep.transition", "pJ", 1e12),
           "break_even": ("break-even idle time", None, "µs", 1e6),
           "area": ("core area", "core_area_um2", "µm²", 1.0)}
# the rows of the block report's table that are figures of ours (row text -> figure, scale of its numbers)
MD_ROWS = {"cycle time ns": ("cycle", 1e9),
           "forward latency ns": ("latency", 1e9),
           "energy per handshake fJ (VDD, data random)": ("energy", 1e15),
           "idle leakage awake nW (tokens inside)": ("idle", 1e9),
           "standby leakage asleep nW (3rd quarter / 4th quarter of the sleep)": ("standby", 1e9),
           "wake-up: SLEEP low → VDDV at 95 % ns": ("wake", 1e9),
           "peak inrush current mA": ("inrush", 1e3),
           "transition energy pJ (sleep + wake)": ("transition", 1e12),
           "break-even idle time µs": ("break_even", 1e6),
           "core area µm²": ("area", 1.0)}
MD_ROWS_BY = {fig: row for row, (fig, _) in MD_ROWS.items()}




def tolerance(data: dict | None = None) -> float:
    return float(spec.value("tolerance.block_resim", data))


@dataclass(frozen=True)
class Plan:
    """The times of this bench's two runs (s). Sleep run: tokens pushed, idle, sleep, wake-up. Active run: from
    power-up, producer and consumer free-running."""
    reset: float = 10e-9          # reset released (VDDV up through the switch from 0 V well before)
    start: float = 11e-9          # producer on (sleep run: consumer stalled, tokens pushed until the FIFO is full)
    idle: tuple = (0.6e-6, 1.0e-6)      # leakage awake, tokens inside
    sleep_b_low: float = 1.0e-6
    sleep_on: float = 1.001e-6
    bleed: tuple = (5e-9, 200e-9, 50.0)  # this bench's VDDV bleed: after SLEEP rises (s), for (s), R (ohm)
    standby: tuple = (3.0e-6, 5.0e-6)   # leakage asleep, read in two halves: 2 to 4 µs into the sleep
    wake: float = 5.0e-6          # SLEEP falls
    sleep_edge: float = 100e-12   # SLEEP's edges
    window: float = 120e-9        # transition energy: the charge over this from SLEEP_B's fall and from SLEEP's
    sleep_b_up: float = 5.15e-6   # SLEEP_B high, VDDV back (after the wake window)
    end: float = 5.2e-6           # the sleep run ends
    handshakes: tuple = (2, 8)    # Ain rises of the active run between which energy, cycle, peak current are taken
    cap: float = 200e-9           # the active run stops at the Ain rise after the last it needs; this bounds it
    step_active: float = 20e-12   # the active run's largest time step
    step_sleep: float = 25e-9     # the sleep run's


def _env_delays() -> tuple[float, float]:
    """(producer AND, consumer AND) delays so that each reaction of this environment (input bridge, gates, half
    the output ramp) is the one the block bench's environment states (block/measure.py Environment): cycle time
    and latency then compare."""
    from adept_slice.block.measure import ENV
    return (ENV.reaction("producer") - ENV_IN - ENV_NOT - ENV_EDGE / 2,
            ENV.reaction("consumer") - ENV_IN - ENV_EDGE / 2)


ENV_EDGE = 50e-12             # the environment's output ramp (s)
ENV_IN = 5e-12                # its input bridge
ENV_NOT = 20e-12              # its inverter


def _ports(spice: Path, top: str) -> list[str]:
    try:
        return ports(spice, top)
    except ValueError as e:
        raise CheckError(str(e)) from None


def _net(port: str) -> str:
    return "b_" + port.lower().replace("[", "").replace("]", "")


def deck(spice: Path, top: str, which: str, corner: str = "typ", p: Plan = Plan()) -> str:
    """One of this bench's two decks ("sleep" or "active") for a gated block with SLEEP and SLEEP_B ports."""
    if which not in RUNS:
        raise ValueError(f"run {which!r}: sleep or active")
    c = LIB_CORNERS[corner]
    v = c.vdd
    ports = _ports(spice, top)
    for need in ("Rin", "Ain", "Rout", "Aout", "RESET_B", "SLEEP", "SLEEP_B", "VDD", "VDDV", "VSS"):
        if need not in ports:
            raise CheckError(f"{top}: no port {need}: this bench measures a gated block with SLEEP and SLEEP_B")
    data = sorted((q for q in ports if q.startswith("D[")), key=lambda q: int(q[2:-1]))
    outs = [q for q in ports if q.startswith("Q[")] + ["Ain", "Rout"]
    ps = lambda x: f"{x * 1e12:.6g}p"
    pwl = lambda *pts: "PWL(" + " ".join(f"{t:.7g} {x:.6g}" for t, x in pts) + ")"
    e = ENV_EDGE
    n = {q: _net(q) for q in ports}
    prod, cons = _env_delays()
    sleep = which == "sleep"
    L = [f"* {top}: the figures' own bench, {which} run ({corner})", header(c), ".option klu method=gear",
         f".include {Path(spice).resolve()}",
         # supplies: the block's VDD through a 0 V meter (current into the pin); the environment and the loads
         # on a supply of their own
         f"VSUP sup 0 {pwl((0, 0), (0.5e-9, v))}", f"VMET sup {n['VDD']} 0", f"VENV envs 0 {pwl((0, 0), (0.5e-9, v))}",
         f"VRB {n['RESET_B']} 0 {pwl((0, 0), (p.reset, 0), (p.reset + e, v))}",
         f"VPE pen 0 {pwl((0, 0), (p.start, 0), (p.start + e, v))}"]
    if sleep:
        b0, b1, rb = p.sleep_on + p.bleed[0], p.sleep_on + p.bleed[0] + p.bleed[1], p.bleed[2]
        L += [f"VSL {n['SLEEP']} 0 {pwl((0, 0), (p.sleep_on, 0), (p.sleep_on + p.sleep_edge, v), (p.wake, v), (p.wake + p.sleep_edge, 0))}",
              f"VSB {n['SLEEP_B']} 0 {pwl((0, v), (p.sleep_b_low, v), (p.sleep_b_low + e, 0), (p.sleep_b_up, 0), (p.sleep_b_up + e, v))}",
              "VCE cen 0 0",             # the consumer stalled: the tokens stay inside
              "* this bench's bleed: VDDV to ground for a while after the switch opens (not part of the block)",
              f"RBL {n['VDDV']} bl {rb}", f".model blsw sw(vt={v / 2} vh=0 ron=1m roff=1e16)",
              "SBL bl 0 blc 0 blsw", f"VBLC blc 0 {pwl((0, 0), (b0, 0), (b0 + e, v), (b1, v), (b1 + e, 0))}"]
    else:
        L += [f"VSL {n['SLEEP']} 0 0", f"VSB {n['SLEEP_B']} 0 {v}", f"VCE cen 0 {pwl((0, 0), (p.start, 0), (p.start + e, v))}"]
    # the environment: producer Rin = en & !Ain, consumer Aout = en & Rout, data from an LFSR clocked by Rin
    # falling (set to its first word by the reset)
    L += [f".model e_in adc_bridge(in_low={v / 2:.4g} in_high={v / 2:.4g} rise_delay={ps(ENV_IN)} fall_delay={ps(ENV_IN)})",
          f".model e_out dac_bridge(out_low=0 out_high={v:.4g} t_rise={ps(e)} t_fall={ps(e)})",
          f".model e_prod d_and(rise_delay={ps(prod)} fall_delay={ps(prod)})",
          f".model e_cons d_and(rise_delay={ps(cons)} fall_delay={ps(cons)})",
          f".model e_not d_inverter(rise_delay={ps(ENV_NOT)} fall_delay={ps(ENV_NOT)})",
          ".model e_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p)",
          ".model e_xor d_xor(rise_delay=10p fall_delay=10p)",
          ".model e_and d_and(rise_delay=5p fall_delay=5p)",
          f"AEIN [{n['Ain']} {n['Rout']} pen cen {n['RESET_B']}] [e_ain e_rout e_pen e_cen e_rb] e_in",
          "AENA e_ain e_nain e_not", "APROD [e_pen e_nain] e_rin e_prod", "ACONS [e_cen e_rout] e_aout e_cons",
          "ARSTN e_rb e_rst e_not", "ARINN e_rin e_clk e_not", "ALO0 [e_lo_a] [e_lo] e_in", "VLO e_lo_a 0 0"]
    taps = list(TAPS)
    L.append(f"AX0 [e_q{taps[0]} e_q{taps[1]}] e_x0 e_xor")
    for i, t in enumerate(taps[2:], 1):
        L.append(f"AX{i} [e_x{i - 1} e_q{t}] e_x{i} e_xor")
    for k in range(len(data)):
        din = f"e_x{len(taps) - 2}" if k == 0 else f"e_q{k - 1}"
        st, rs = ("e_rst", "e_lo") if (SEED >> k) & 1 else ("e_lo", "e_rst")
        L.append(f"AQ{k} {din} e_clk {st} {rs} e_q{k} e_nq{k} e_ff")
    L.append(f"AEOUT [e_rin e_aout {' '.join(f'e_q{k}' for k in range(len(data)))}] "
             f"[{n['Rin']} {n['Aout']} {' '.join(n[d] for d in data)}] e_out")
    # the reference load on every output: FANOUT of the specification's kit cell, each loaded by one more
    for o in outs:
        for k in range(FANOUT):
            L += kit_cell_flat(REF_LOAD["cell"], f"LD{n[o]}{k}", {REF_LOAD["pin"]: n[o], "Y": f"ld_{n[o]}_{k}",
                                                                 "VDD": "envs", "VSS": "0"})
            L.append(f"CLD{n[o]}{k} ld_{n[o]}_{k} 0 {load_pf() / FANOUT:.6g}p")
    conn = dict(n, VSS="0")
    L.append(f"XBLK {' '.join(conn[q] for q in ports)} {top}")
    ain, rin, rout, vddv, sl = n["Ain"], n["Rin"], n["Rout"], n["VDDV"], n["SLEEP"]
    if sleep:
        s0, s1 = p.standby
        sm = (s0 + s1) / 2
        w = p.window
        M = [f"meas tran q_idle integ i(vmet) from={p.idle[0]:.7g} to={p.idle[1]:.7g}",
             f"let idle = q_idle * {v} / {p.idle[1] - p.idle[0]:.7g}",
             f"meas tran q_sa integ i(vmet) from={s0:.7g} to={sm:.7g}",
             f"meas tran q_sb integ i(vmet) from={sm:.7g} to={s1:.7g}",
             f"let standby_first = q_sa * {v} / {sm - s0:.7g}", f"let standby = q_sb * {v} / {s1 - sm:.7g}",
             f"meas tran vddv_asleep find v({vddv}) at={p.wake:.7g}",
             # wake-up: SLEEP leaving VDD (its own 99 % crossing) to VDDV's 95 % crossing
             f"meas tran t_sl when v({sl})={0.99 * v:.6g} fall=1 td={p.wake - 1e-9:.7g}",
             f"meas tran t_95 when v({vddv})={0.95 * v:.6g} rise=1 td={p.wake:.7g}",
             "let wake = t_95 - t_sl",
             f"meas tran inrush max i(vmet) from={p.wake:.7g} to={p.wake + w:.7g}",
             f"meas tran q_in integ i(vmet) from={p.sleep_b_low - 1e-9:.7g} to={p.sleep_b_low - 1e-9 + w:.7g}",
             f"meas tran q_out integ i(vmet) from={p.wake:.7g} to={p.wake + w:.7g}",
             f"let transition = (q_in + q_out) * {v} - standby * {w:.7g} - idle * {w:.7g}"]
        keys = ("idle", "standby_first", "standby", "vddv_asleep", "wake", "inrush", "transition")
        tran, stop = f"tran 20p {p.end:.7g} 0 {p.step_sleep * 1e9:.6g}n uic", []
    else:
        h0, h1 = p.handshakes
        M = [f"meas tran t_h0 when v({ain})={v / 2} rise={h0} td={p.start:.7g}",
             f"meas tran t_h1 when v({ain})={v / 2} rise={h1} td={p.start:.7g}",
             "meas tran q_run integ i(vmet) from=$&t_h0 to=$&t_h1",
             "meas tran i_peak max i(vmet) from=$&t_h0 to=$&t_h1",
             f"let energy = q_run * {v} / {h1 - h0}",
             f"let cycle = (t_h1 - t_h0) / {h1 - h0}",
             f"meas tran t_r0 when v({rin})={v / 2} rise=1 td={p.start:.7g}",
             f"meas tran t_o0 when v({rout})={v / 2} rise=1 td={p.start:.7g}",
             "let latency = t_o0 - t_r0"]
        keys = ("energy", "cycle", "i_peak", "latency")
        L += _counter(h1 + 1, ain)
        tran, stop = f"tran 20p {p.cap:.7g} 0 {p.step_active * 1e12:.6g}p uic", [f"stop when v(e_count) > {v / 2}"]
    M += [f'echo "RESULT {k} $&{k}"' for k in keys]
    L += [".control", *stop, tran, *M, ".endc", ".end"]
    return "\n".join(L) + "\n"


RUNS = {"sleep": ("idle", "standby_first", "standby", "vddv_asleep", "wake", "inrush", "transition"),
        "active": ("energy", "cycle", "i_peak", "latency")}


def _counter(n: int, net: str) -> list[str]:
    """An XSPICE counter of the rises of `net` (cleared by the reset), e_count high at the n-th: the run stops
    there. Only the free run reaches n: before the reset pulse the FIFO takes two tokens."""
    bits = n.bit_length()
    L = [f"ACIN [{net}] [c_in] e_in", ".model c_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p)"]
    for k in range(bits):
        L.append(f"AC{k} c_n{k} {'c_in' if k == 0 else f'c_n{k - 1}'} e_lo e_rst c_q{k} c_n{k} c_ff")
    ones = [f"c_q{k}" for k in range(bits) if (n >> k) & 1]
    if len(ones) > 1:
        L.append(f"ACAND [{' '.join(ones)}] c_done e_and")
    else:
        L += [f"ACBUF {ones[0]} c_done c_buf", ".model c_buf d_buffer(rise_delay=5p fall_delay=5p)"]
    L.append("ACOUT [c_done] [e_count] e_out")
    return L


# --------------------------------------------------------------------------------------------------------------
# running the bench, and the block's other figures

def own_figures(spice: Path, top: str, work: Path, corner: str = "typ", p: Plan = Plan()) -> dict:
    """This bench's figures (SI) of the block from its two runs, side by side: energy, cycle, i_peak, latency
    (active run); idle, standby (and standby_first), vddv_asleep, wake, inrush, transition (sleep run); and
    break_even from them. Each run is kept in work/<run> keyed by its deck and the netlist's contents (parallel
    test workers run it once). A figure a run does not give raises CheckError."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        got = list(ex.map(lambda r: _own_run(spice, top, Path(work) / r, r, corner, p), RUNS))
    res = {k: x for g in got for k, x in g.items()}
    res["break_even"] = break_even(res)
    return res


STEP_TRIES = (1.0, 0.8, 0.6)     # the runs' largest time step, as a fraction of the plan's, tried in turn


def _own_run(spice: Path, top: str, work: Path, which: str, corner: str, p: Plan) -> dict:
    """One run, kept in `work` keyed by its deck and the netlist's contents. Where ngspice stops on a time step
    too small (seen once, in a run that went on from a sleep into a free run), the run is made again with a
    smaller largest time step (STEP_TRIES), at most three times; any other failure, or a figure missing, raises
    CheckError at once."""
    import dataclasses
    import hashlib
    from adept_slice.verify.kit import kept
    text = deck(spice, top, which, corner, p)
    key = hashlib.sha256((text + Path(spice).read_text()).encode()).hexdigest()[:16]

    def make():
        for k, frac in enumerate(STEP_TRIES):
            q = dataclasses.replace(p, step_active=p.step_active * frac, step_sleep=p.step_sleep * frac)
            res = run(deck(spice, top, which, corner, q), keep=work, timeout=3600, strict=False)
            missing = [x for x in RUNS[which] if not _number(res.get(x))]
            log = (work / "ngspice.log").read_text() if (work / "ngspice.log").is_file() else ""
            if not missing:
                return {x: res[x] for x in RUNS[which]}
            if "Timestep too small" not in log or k == len(STEP_TRIES) - 1:
                raise CheckError(f"the figures' bench of {top}, {which} run, gave no {', '.join(missing)} "
                                 f"(largest step {frac:g} of the plan's; see {work})")
    return kept(work, key, make)


def break_even(fig: dict):
    """The idle time beyond which a sleep saves energy: transition energy over (idle − standby) power; None
    where the block saves nothing asleep (or a figure is missing)."""
    t, i, s = fig.get("transition"), fig.get("idle"), fig.get("standby")
    if not all(_number(x) for x in (t, i, s)) or i <= s:
        return None
    return t / (i - s)


def def_area(def_path: Path) -> float:
    """µm²: the core area of a routed block, the sum over its DEF's rows of sites times the site's size in the
    kit's LEF."""
    from adept_slice.layout.rules import STDCELL, kit_path
    lef = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    sites = {name: float(w) * float(h) for name, w, h in
             re.findall(r"^SITE\s+(\S+)\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef, re.M | re.S)}
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY (\d+)", Path(def_path).read_text(), re.M)
    if not rows:
        raise CheckError(f"{def_path}: no ROW")
    unknown = sorted({s_ for s_, _, _ in rows} - set(sites))
    if unknown:
        raise CheckError(f"{def_path}: rows of sites {unknown} that the kit's LEF does not size")
    return sum(int(nx) * int(ny) * sites[s_] for s_, nx, ny in rows)


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


# --------------------------------------------------------------------------------------------------------------
# the figures held: the committed report's and the block bench's now

def committed(tag: str, case: str = "fifo4", reports: Path = REPORTS) -> dict:
    """tag's figures (SI) in reports/block_<case>.json and in the table of reports/block_<case>.md (the report
    rounds them to three digits; break-even idle time is in the table alone): {"json": {...}, "md": {...}}.
    CheckError when a file is missing or unreadable, the block has no column, or a figure of ours is missing
    or no number."""
    js, md = Path(reports) / f"block_{case}.json", Path(reports) / f"block_{case}.md"
    F = report_figures(js)
    out_j = {}
    for fig, (_, key, _, _) in FIGURES.items():
        if key is None:
            continue
        x = F.get(f"{tag}.{key}")
        if not _number(x):
            raise CheckError(f"{js}: {tag}.{key} is {'missing' if x is None else f'{x!r}, no number'}")
        out_j[fig] = float(x)
    try:
        text = md.read_text()
    except FileNotFoundError:
        raise CheckError(f"{md} is missing") from None
    lines = text.splitlines()
    at = next((i for i, l in enumerate(lines) if l.startswith("| |") and tag in
               [h.strip() for h in l.strip().strip("|").split("|")]), None)
    if at is None:
        raise CheckError(f"{md}: no table with a column {tag}")
    cols = [h.strip() for h in lines[at].strip().strip("|").split("|")]
    col = cols.index(tag)
    out_m = {}
    body = []
    for line in lines[at + 2:]:
        if not line.startswith("|"):
            break
        body.append(line)
    for line in body:
        cells = [x.strip() for x in line.strip().strip("|").split("|")]
        if cells[0] not in MD_ROWS:
            continue
        fig, scale = MD_ROWS[cells[0]]
        if len(cells) != len(cols):
            raise CheckError(f"{md}: the row {cells[0]!r} has {len(cells)} cells, its table {len(cols)}")
        cell = cells[col].split("/")[-1].strip()        # standby: 3rd quarter / 4th quarter, the figure is the 4th
        try:
            out_m[fig] = float(cell) / scale
        except ValueError:
            raise CheckError(f"{md}: {tag} {cells[0]!r}: {cells[col]!r} is no number") from None
    missing = [MD_ROWS_BY[f] for f in MD_ROWS_BY if f not in out_m]
    if missing:
        raise CheckError(f"{md}: no row {', '.join(repr(m) for m in missing)}")
    return {"json": out_j, "md": out_m}



def bench_now(result, case: str = "fifo4") -> dict:
    """The block bench's figures of a block as block/run.py made them now (a Result with its active and sleep
    benches), break-even idle time as the block report's table computes it from them (the report written to a
    scratch file and read back), core area as the P&R gave it."""
    import tempfile
    from adept_slice.block.run import report
    out = {}
    for fig, (_, key, _, _) in FIGURES.items():
        if key is None:
            continue
        out[fig] = result.core_area if key == "core_area_um2" else result.figures.get(key)
    import dataclasses
    # the table alone: no STA section and no layout paths (relative to the checkout the report is written in)
    bare = dataclasses.replace(result, sta={}, gds="")
    with tempfile.TemporaryDirectory() as tmp:
        md = report(case, {bare.tag: bare}, Path(tmp) / f"block_{case}.md", 0.0, "blockcheck", figures=False)
        row = next((l for l in md.read_text().splitlines() if l.startswith(f"| {MD_ROWS_BY['break_even']} |")), None)
    if row is None:
        out["break_even"] = None
    else:
        x = row.strip().strip("|").split("|")[1].strip()
        try:
            out["break_even"] = float(x) / 1e6
        except ValueError:
            out["break_even"] = x
    return out


def compare(got: dict, ref: dict, what: str, tol: float | None = None) -> list[str]:
    """Findings of the figures `got` (figure -> SI) against this bench's `ref`: a figure that is no number, or off
    by more than tol (tolerance.block_resim) either way, names the block and the figure."""
    tol = tolerance() if tol is None else tol
    out = []
    for fig, x in got.items():
        if fig not in FIGURES:
            out.append(f"{what}: {fig}: no bench holds this figure")
            continue
        name, _, unit, s = FIGURES[fig]
        r = ref.get(fig)
        if not _number(x):
            out.append(f"{what}: {name} ({unit}): {x!r} is no figure")
        elif not _number(r) or r == 0:
            out.append(f"{what}: {name} ({unit}): this bench has no figure to hold it to")
        elif abs(x / r - 1) > tol:
            out.append(f"{what}: {name} ({unit}): {x * s:.4g} against this bench's {r * s:.4g} ({x / r - 1:+.1%}, "
                       f"tolerance ±{tol:.0%})")
    return out


def settled(fig: dict, tol: float | None = None) -> list[str]:
    """This bench's own standby: its two halves agree within tol (settled), and it lies below the idle power."""
    tol = tolerance() if tol is None else tol
    a, b, i = fig.get("standby_first"), fig.get("standby"), fig.get("idle")
    if not all(_number(x) and x > 0 for x in (a, b, i)):
        return [f"standby or idle not measured ({a!r}, {b!r}, {i!r})"]
    out = []
    if abs(a / b - 1) > tol:
        out.append(f"standby not settled: {a * 1e9:.4g} nW then {b * 1e9:.4g} nW ({a / b - 1:+.1%})")
    if b >= i:
        out.append(f"standby {b * 1e9:.4g} nW not below idle {i * 1e9:.4g} nW")
    return out


def from_bench(figures: dict, bench: str) -> dict:
    """Our figures among what one run of the block bench gave (block/measure.py run_bench: its keys without the
    bench's prefix); a figure of that bench it did not give is None."""
    return {f: figures.get(key.split(".", 1)[1]) for f, (_, key, _, _) in FIGURES.items()
            if key and key.startswith(bench + ".")}


def bench_patched(patch: Path, spice: Path, top: str, bench: str, work: Path) -> dict:
    """Our figures from one block bench run from a copy of the package with the fault file `patch` applied
    (verify.faults.run_patched), on this checkout's extracted block. Kept in `work` keyed by the fault file, the
    package's sources it changes and the netlist (parallel test workers run it once)."""
    import hashlib
    from adept_slice.verify.faults import PACKAGE, fault_targets, run_patched
    from adept_slice.verify.kit import kept
    work = Path(work)
    key = hashlib.sha256("".join([Path(patch).read_text(), Path(spice).read_text(), top, bench] +
                                 [(PACKAGE.parent / t).read_text() for t in fault_targets(patch)]).encode()).hexdigest()[:16]

    def make():
        got, _ = run_patched(patch, "adept_slice.block.measure:run_bench", (Path(spice), top, bench, work / "run"),
                             work=work, timeout=3600)
        return from_bench(got, bench)
    return kept(work, key, make)
