"""Measure an extracted FIFO block in ngspice under a producer/consumer environment.

The block is the Magic-extracted netlist (transistors of every cell, wiring capacitance), simulated with the
kit's PSP models. The environment around it is XSPICE digital (outside the block only), with its own reaction
time stated (`Environment`) and measured in every active run: a producer that raises Rin whenever Ain is low
(four-phase) and an 8-bit LFSR data source that changes D after the producer withdraws its request (Rin
falling: D is stable from before Rin rises until Ain has risen), and a consumer that answers Rout on Aout and
reads Q as it acknowledges. The bridges between the block's analogue nets and the digital environment are part
of its reaction (an adc_bridge left at its default adds 1 ns each way: the cycle time was then mostly the
bench's); they read one threshold at mid-swing, and a time step bounded at half the bench's step keeps each
crossing seen within it. Every edge is counted from the producer's start (at power-up an output can float
through mid-rail). Each output (Q, Ain, Rout) drives the reference load as it is: four kit sg13g2_inv_1 (the
kit's schematic devices, each driving one more inverter's input capacitance) on an always-on supply of their
own, so their gate leakage and Miller charge reach the block's outputs as they would in a design, and their own
leakage is not the block's. The block's VDD (and nothing else) is metered.

Benches (each one ngspice run, `.measure` statements only; KLU solver, Gear integration: with the default
trapezoidal rule the supply current rang from step to step in the long quiet stretches, ±81 µA around zero in
the kit-only FIFO's idle window, which read as −7.4 µW of idle leakage):
- active: reset, producer and consumer free-running; cycle time = mean Ain period over cycles 2..8, energy
  per handshake = VDD energy over the same cycles / 6; every datum read by the consumer is checked against
  the LFSR sequence through the block's function; the environment's four reactions (producer Ain -> Rin both
  edges, consumer Rout -> Aout both edges, mid-swing to mid-swing) at cycle 3. An XSPICE counter of Ain's
  rises stops the run at the tenth (ngspice `stop when`): the run is as long as the block needs.
  The forward latency is the first token's: Rin's first rise to Rout's first rise (the FIFO starts empty).
- latency: the same figure alone (a short run for the tests): an empty FIFO, the consumer stalled; stops at
  Rout's first rise.
- sleep (gated blocks): tokens pushed in with the consumer stalled (their number is counted: the retained data
  are the LFSR's first words), idle leakage awake, SLEEP_B low then SLEEP high. Left alone VDDV takes far
  longer than any bench to fall (measured: still 0.83 V after 60 µs), so the bench stands in for a long sleep:
  a 100 Ω bleed switch of the bench pulls VDDV to ground for 200 ns after the switch opens, then lets go;
  VDDV then creeps up from ~0 towards its equilibrium on the switch's off current. Standby leakage is the VDD
  power over the last two quarters of the sleep, each on its own: they must agree (settled) — the VDD current
  hardly depends on VDDV while the switch's Vds stays large. SLEEP low (wake-up from a collapsed VDDV: VDDV
  back to 95 %, peak inrush current, transition energy), SLEEP_B high once VDDV is back, then the consumer
  drains the FIFO: the tokens read after the wake-up must be the ones pushed before the sleep, in order.
  Ungated blocks, and a gated block with VDDV tied to VDD (`ideal`: its cells with no switch), get the same
  bench without the sleep (idle leakage only).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from adept_slice import spec
from adept_slice.sim.pex import ports as pex_ports
from adept_slice.sim.spice import FANOUT, LIB_CORNERS, REF_LOAD, SpiceError, header, kit_cell_flat, load_pf, run

SUPPLY_R = 1.0               # ohm: the supply path of a sequenced block's bench (VDD droop on a neighbour)
TAPS = (7, 5, 4, 3)          # x^8 + x^6 + x^5 + x^4 + 1, maximal length
SEED = 0x01
STEP = 20e-12                # the benches' print step (tran 20p): how far a measured reaction may stray


@dataclass(frozen=True)
class Environment:
    """The XSPICE producer and consumer around the block: delays of their parts, and the reaction each one
    states (input bridge + gate + half the output bridge's ramp, mid-swing to mid-swing)."""
    bridge_in: float = 10e-12     # adc_bridge rise/fall delay (left unset it is 1 ns)
    ramp: float = spec.value("block.sdc.input_ramp_ns") * 1e-9   # dac_bridge rise/fall time (the SDC's transition)
    producer: float = 150e-12     # Rin = go and not Ain
    consumer: float = 200e-12     # Aout = go and Rout
    data: float = 80e-12          # the LFSR's clock to output

    def reaction(self, who: str) -> float:
        return self.bridge_in + {"producer": self.producer, "consumer": self.consumer}[who] + self.ramp / 2


ENV = Environment()
# the environment's reactions measured in an active run: (figure, who, its input's edge at cycle 3, the
# output edge that answers it: the first after it)
REACTIONS = (("env_prod_rise", "producer", "v(ain) rise=3", "v(rin) fall=1"),
             ("env_prod_fall", "producer", "v(ain) fall=3", "v(rin) rise=1"),
             ("env_cons_rise", "consumer", "v(rout) rise=3", "v(aout) rise=1"),
             ("env_cons_fall", "consumer", "v(rout) fall=3", "v(aout) fall=1"))


def latency_meas(v: float, since: float) -> list[str]:
    """The first token's forward latency: Rin's first rise to Rout's first rise, both counted from `since`."""
    return [f"meas tran lat trig v(rin) val={0.505 * v:.4g} rise=1 td={since:.6g} targ v(rout) "
            f"val={v / 2} rise=1 td={since:.6g}", "echo \"RESULT latency $&lat\""]


def reaction_errors(figures: dict, env: Environment = ENV, tol: float = STEP) -> list[str]:
    """Each of the environment's measured reactions against the one it states: more than a step (the benches'
    print step) off, either way, or not measured, is an error."""
    out = []
    for key, who, _, _ in REACTIONS:
        x, want = figures.get(key), env.reaction(who)
        if x is None:
            out.append(f"{key}: not measured")
        elif abs(x - want) > tol:
            out.append(f"{key}: {x * 1e12:.0f} ps against the {want * 1e12:.0f} ps stated")
    return out


def reaction_meas(v: float, since: float) -> list[str]:
    """The four reactions, their input edges counted from `since`."""
    L = []
    for k, _, a, b in REACTIONS:
        (na, ea), (nb, eb) = a.split(), b.split()
        L += [f"meas tran {k}_a when {na}={v / 2} {ea} td={since:.6g}",
              f"meas tran {k}_b when {nb}={v / 2} {eb} td=$&{k}_a",
              f"let {k} = {k}_b - {k}_a", f'echo "RESULT {k} $&{k}"']
    return L


def loads(outputs: list[str], supply: str = "vload") -> list[str]:
    """The reference load on each output: FANOUT of the specification's kit cell (an inverter, sg13g2_inv_1: their
    schematic devices), on `supply`, each driving one such input's capacitance (a load inverter with nothing on
    its output left the node floating on junctions alone: ngspice stopped on 'timestep too small' in a
    sequenced block's power-up)."""
    L = []
    cell, pin = REF_LOAD["cell"], REF_LOAD["pin"]
    for o in outputs:
        for k in range(FANOUT):
            L += kit_cell_flat(cell, f"L{o}_{k}", {pin: o, "Y": f"ld_{o}_{k}", "VDD": supply, "VSS": "0"})
            L.append(f"CL{o}_{k} ld_{o}_{k} 0 {load_pf() / FANOUT:.6g}p")
    return L


def lfsr(n: int, seed: int = SEED) -> list[int]:
    """The data source's first n words (the word before the k-th acknowledge is element k)."""
    out, s = [], seed
    for _ in range(n):
        out.append(s)
        fb = 0
        for t in TAPS:
            fb ^= (s >> t) & 1
        s = ((s << 1) | fb) & 0xFF
    return out


def net(port: str) -> str:
    return port.lower().replace("[", "").replace("]", "")


@dataclass(frozen=True)
class Timeline:
    # reset released, then the producer started, once a gated block's VDDV is up from 0 V through its slices
    # (at 2 ns a block with a third of the slices the loop chooses came out of reset with a stray token)
    reset: float = 30e-9
    start: float = 31e-9
    cycles: tuple = (2, 8)        # Rin rises between which cycle time and energy are measured
    idle: tuple = (1.0e-6, 2.0e-6)  # idle leakage window (awake, tokens inside, environment stalled)
    sleep_b_low: float = 2.0e-6
    sleep_on: float = 2.002e-6
    asleep: float = 4e-6          # how long the switch stays open
    bleed: tuple = (10e-9, 200e-9, 100.0)   # the bench's VDDV bleed: after SLEEP rises (s), for (s), R (ohm)
    sleep_b_delay: float = 80e-9  # SLEEP low -> SLEEP_B high (the sequence of ohc/c2ret/rlat; after wake-up)
    drain: float = 30e-9          # SLEEP_B high -> consumer resumes
    wake_window: float = 80e-9    # transition energy and inrush are taken over this after SLEEP falls
    cap: float = 400e-9           # the active and latency runs stop on their own; this bounds them
    stop_rise: int = 10           # the active run stops at this rise of Ain

    @property
    def counted(self) -> float:
        """Edges are counted from here, just before the producer starts: at power-up, before the reset, an
        output can float through mid-rail."""
        return self.start - 0.5e-9


def _env(v: float, ready: bool = False, env: Environment = ENV) -> list[str]:
    """XSPICE producer, consumer and LFSR data source (the environment, not the block). ready: a sequenced
    block's READY gates both (the environment sends no new request and takes no token before the last group's
    acknowledge); a request already made is held until it is acknowledged (READY falling with a token pending
    withdrew it, and the data source, clocked by the falling request, skipped a word)."""
    # one threshold at mid-swing: between two thresholds the bridge reads X, which the gates pass on and the
    # output bridge drives as a mid-rail level (seen: Aout held at 0.6 V for 30 ps while Rout rose)
    lo = hi = v / 2
    ps = lambda x: f"{x * 1e12:.6g}p"
    L = [f".model a2d adc_bridge(in_low={lo:.4g} in_high={hi:.4g} rise_delay={ps(env.bridge_in)} "
         f"fall_delay={ps(env.bridge_in)})",
         f".model d2a dac_bridge(out_low=0 out_high={v} t_rise={ps(env.ramp)} t_fall={ps(env.ramp)})",
         f".model prod d_nor(rise_delay={ps(env.producer)} fall_delay={ps(env.producer)})",
         f".model cons d_and(rise_delay={ps(env.consumer)} fall_delay={ps(env.consumer)})",
         f".model ff d_dff(clk_delay={ps(env.data)} set_delay={ps(env.data)} reset_delay={ps(env.data)})",
         ".model x2 d_xor(rise_delay=20p fall_delay=20p)",
         ".model inv d_inverter(rise_delay=10p fall_delay=10p)",
         "Aad [ain rout pgo_a cgo_a reset_b] [ain_d rout_d pgo0 cgo0 rb_d] a2d" if ready else
         "Aad [ain rout pgo_a cgo_a reset_b] [ain_d rout_d pgo cgo rb_d] a2d",
         *(["Aready [ready] [ready_d] a2d", ".model and2r d_and(rise_delay=10p fall_delay=10p)",
            ".model or2r d_or(rise_delay=10p fall_delay=10p)",
            "Apgr [pgo0 ready_d] pgo1 and2r", "Acgr [cgo0 ready_d] cgo and2r",
            # go = (go0 and READY) or (Rin after the reset): a pending request stays up
            "Aphold [rin_d rb_d] rin_held and2r", "Apgo [pgo1 rin_held] pgo or2r"] if ready else []),
         # producer: Rin = go and not Ain  (nor of stop and Ain)
         "Apn pgo pstop inv", "Aprod [pstop ain_d] rin_d prod",
         # consumer: Aout = go and Rout
         "Acons [cgo rout_d] aout_d cons",
         "Arst rb_d rst inv",
         # the data change once the producer has withdrawn its request
         "Arinn rin_d rin_n inv",
         ]
    # LFSR: q0 <= xor of taps, qk <= q(k-1), clocked by Rin falling; seed after reset
    a, b, c, d = TAPS
    L.append(f"Ax1 [lf{a} lf{b}] f1 x2")
    L.append(f"Ax2 [f1 lf{c}] f2 x2")
    L.append(f"Ax3 [f2 lf{d}] fb x2")
    for k in range(8):
        src = "fb" if k == 0 else f"lf{k - 1}"
        set_, reset = ("rst", "zero") if (SEED >> k) & 1 else ("zero", "rst")
        L.append(f"Alf{k} {src} rin_n {set_} {reset} lf{k} nlf{k} ff")
    L.append("Azero [zero_a] [zero] a2d_1")
    L.append(f".model a2d_1 adc_bridge(in_low=0.5 in_high=0.6 rise_delay={ps(env.bridge_in)} "
             f"fall_delay={ps(env.bridge_in)})")
    L.append("Vzero zero_a 0 0")
    L.append("Ada [rin_d aout_d " + " ".join(f"lf{k}" for k in range(8)) + "] [rin aout "
             + " ".join(f"d{k}" for k in range(8)) + "] d2a")
    return L


def _rise_counter(n: int) -> list[str]:
    """An XSPICE ripple counter of Ain's rises whose output cnt_done goes high at the n-th (the bench's stop)."""
    bits = max(1, n.bit_length())
    L = [".model cntff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)",
         ".model cntand d_and(rise_delay=10p fall_delay=10p)"]
    for k in range(bits):
        clk = "ain_d" if k == 0 else f"ncnt{k - 1}"
        L.append(f"Acnt{k} ncnt{k} {clk} zero rst cnt{k} ncnt{k} cntff")
    ones = [f"cnt{k}" for k in range(bits) if (n >> k) & 1]
    # the first count with all of n's one-bits set is n itself (any smaller count lacks one of them)
    L.append(f"Acntand [{' '.join(ones)}] done_d cntand" if len(ones) > 1 else f"Acntbuf {ones[0]} done_d inv_n")
    if len(ones) == 1:
        L.append(".model inv_n d_buffer(rise_delay=10p fall_delay=10p)")
    L.append("Acntda [done_d] [cnt_done] d2a")
    return L


def deck(spice: Path, top: str, bench: str, corner: str = "typ", t: Timeline = Timeline(),
         vdd: float | None = None, ideal: bool = False, env: Environment = ENV) -> str:
    """vdd overrides the corner's supply (the loop's droop sensitivity); ideal ties the gated block's VDDV to
    VDD (a switch of no resistance: the same layout's reference for the switch's own delay penalty, and the
    baseline of the gated block's cells without gating); it does not sleep."""
    c = LIB_CORNERS[corner]
    v = vdd or c.vdd
    ports = pex_ports(spice, top)
    load = load_pf()
    conn = {p: net(p) for p in ports}
    conn.update({"VSS": "0", "VDD": "vdd", "VDDV": "vdd" if ideal else "vddv"})
    seq = "WAKE" in ports
    L = [f"* {top}: {bench} bench ({corner})", header(c), ".option klu method=gear", f".include {Path(spice).resolve()}",
         f"VRST reset_b 0 PWL(0 0 {t.reset} 0 {t.reset + 0.1e-9} {v})"]
    if seq:
        # a sequenced block: VDD behind the bench's supply path, shared with an always-on neighbour (a chain of
        # four inverters with the kit's sg13g2_inv_1 devices, toggled at 250 MHz) whose supply droop is read
        # VDD here is a 0 V meter in the block's branch (oriented as the supply, so its current reads the same).
        # The neighbour toggles (4 ns period) only in two windows: awake and idle (its own droop), and over the
        # wake-up (a clock all the bench long would hold the simulator's step small for microseconds)
        w0 = t.sleep_on + t.asleep
        pts = ["0 0"]
        for a in (t.idle[0], w0 - 4e-9):
            for j in range(int((t.wake_window + 4e-9) / 4e-9)):
                t0 = a + 4e-9 * j
                pts += [f"{t0:.6g} 0", f"{t0 + 50e-12:.6g} {v}", f"{t0 + 2e-9:.6g} {v}", f"{t0 + 2.05e-9:.6g} 0"]
        L += [f"VSUP vdd_src 0 PWL(0 0 0.5n {v})", f"RSUP vdd_src vdd_bus {SUPPLY_R}", "VDD vdd vdd_bus 0",
              f"VNB nb0 0 PWL({' '.join(pts)})"]
        for k in range(4):
            L += kit_cell_flat("sg13g2_inv_1", f"NB{k}", {"A": f"nb{k}", "Y": f"nb{k + 1}", "VDD": "vdd_bus",
                                                          "VSS": "0"})
        L.append(f"CNB nb4 0 {load}p")
        L.append(f"CL_ready ready 0 {load}p")
    else:
        L.append(f"VDD vdd 0 PWL(0 0 0.5n {v})")
    L += _env(v, ready=seq, env=env)
    L.append(f"VLOAD vload 0 PWL(0 0 0.5n {v})")        # the loads' own supply (not metered), up with VDD
    L += loads([net(p) for p in ports if p.startswith("Q[") or p in ("Ain", "Rout")])
    end, stop = t.cap, ""
    if bench == "active":
        L += [f"VPG pgo_a 0 PWL(0 0 {t.start} 0 {t.start + 0.1e-9} {v})",
              f"VCG cgo_a 0 PWL(0 0 {t.start} 0 {t.start + 0.1e-9} {v})"]   # nothing taken before the reset
        L += _rise_counter(t.stop_rise)
        stop = f"stop when v(cnt_done) > {v / 2}"
    elif bench == "latency":
        # the first token into an empty FIFO (the consumer stalled): Rin's first rise to Rout's first rise
        L += [f"VPG pgo_a 0 PWL(0 0 {t.start} 0 {t.start + 0.1e-9} {v})", "VCG cgo_a 0 0"]
        stop = f"stop when v(rout) > {0.9 * v}"
    elif bench == "sleep":
        wake = t.sleep_on + t.asleep
        sb_up = wake + t.sleep_b_delay
        cons = sb_up + t.drain
        L += [f"VPG pgo_a 0 PWL(0 0 {t.start} 0 {t.start + 0.1e-9} {v})",
              f"VCG cgo_a 0 PWL(0 0 {cons} 0 {cons + 0.1e-9} {v})"]
        end = cons + 60e-9
    else:
        raise ValueError(f"unknown bench {bench}")
    sleeps = ("SLEEP" in ports or seq) and not ideal
    if "SLEEP" in ports or seq:
        if bench == "sleep" and sleeps:
            b0, b1, rb = t.sleep_on + t.bleed[0], t.sleep_on + t.bleed[0] + t.bleed[1], t.bleed[2]
            L += ["* the bench's bleed: stands in for a sleep long enough to collapse VDDV (not part of the block)",
                  f".model bleedsw sw(vt={v / 2} vh=0 ron={rb} roff=1e15)", "Sbleed vddv 0 bleed_on 0 bleedsw",
                  f"VBL bleed_on 0 PWL(0 0 {b0} 0 {b0 + 0.1e-9} {v} {b1} {v} {b1 + 0.1e-9} 0)"]
            if seq:
                L.append(f"VWK wake 0 PWL(0 {v} {t.sleep_on} {v} {t.sleep_on + 0.1e-9} 0 {wake} 0 {wake + 0.1e-9} {v})")
            else:
                L.append(f"VSL sleep 0 PWL(0 0 {t.sleep_on} 0 {t.sleep_on + 0.1e-9} {v} {wake} {v} {wake + 0.1e-9} 0)")
            L += [f"VSB sleep_b 0 PWL(0 {v} {t.sleep_b_low} {v} {t.sleep_b_low + 0.1e-9} 0 {sb_up} 0 "
                  f"{sb_up + 0.1e-9} {v})"]
        else:
            L += [f"VWK wake 0 {v}" if seq else "VSL sleep 0 0", f"VSB sleep_b 0 {v}"]
    missing = [p for p in ports if conn[p] not in " ".join(L) and p not in ("VSS", "VDD", "VDDV", "READY")
               and not p.startswith(("D[", "Q["))]
    if missing:
        raise ValueError(f"{top}: ports the bench does not drive: {missing}")
    L.append(f"XDUT {' '.join(conn[p] for p in ports)} {top}")
    k0, k1 = t.cycles
    meas = []
    if bench == "active":
        # cycles counted on the block's own Ain (the producer's Rin is a piecewise-linear edge whose midpoint
        # can fall exactly on a time point, where ngspice's WHEN misses the crossing: seen on rise 2)
        # every edge counted from t.counted (a block whose Ain floated through mid-rail at power-up had its
        # cycles counted one early: another window of data)
        td = f"td={t.counted:.6g}"
        meas += [f"meas tran t_a when v(ain)={v / 2} rise={k0} {td}",
                 f"meas tran t_b when v(ain)={v / 2} rise={k1} {td}",
                 "let cycle = (t_b - t_a) / " + str(k1 - k0),
                 "meas tran q_ab integ i(vdd) from=$&t_a to=$&t_b",
                 f"let e_cycle = -q_ab * {v} / {k1 - k0}",
                 "meas tran i_min min i(vdd) from=$&t_a to=$&t_b", "let i_peak = -i_min",
                 "let i_avg = -q_ab / (t_b - t_a)",
                 *latency_meas(v, t.counted), "echo \"RESULT cycle $&cycle\"", "echo \"RESULT energy $&e_cycle\"",
                 "echo \"RESULT i_peak $&i_peak\"", "echo \"RESULT i_avg $&i_avg\"", *reaction_meas(v, t.counted)]
    elif bench == "latency":
        meas += latency_meas(v, t.counted)
    elif bench == "sleep":
        i0, i1 = t.idle
        meas += [f"meas tran q_idle integ i(vdd) from={i0} to={i1}",
                 f"let p_idle = -q_idle * {v} / {i1 - i0}", "echo \"RESULT idle $&p_idle\""]
        if sleeps:
            q = t.asleep / 4
            s0, sm, s1 = wake - 2 * q, wake - q, wake
            w1 = wake + t.wake_window
            e0, e1 = t.sleep_b_low - 1e-9, t.sleep_b_low - 1e-9 + t.wake_window
            meas += [f"meas tran q_sb0 integ i(vdd) from={s0} to={sm}",
                     f"let p_standby_early = -q_sb0 * {v} / {q}",
                     "echo \"RESULT standby_early $&p_standby_early\"",
                     f"meas tran q_sb integ i(vdd) from={sm} to={s1}",
                     f"let p_standby = -q_sb * {v} / {q}", "echo \"RESULT standby $&p_standby\"",
                     f"meas tran vddv_asleep find v(vddv) at={s1}", "echo \"RESULT vddv_asleep $&vddv_asleep\"",
                     f"meas tran t95 when v(vddv)={0.95 * v} rise=1 from={wake}",
                     f"let wake_t = t95 - {wake}", "echo \"RESULT wake $&wake_t\"",
                     *([f"meas tran t_rdy when v(ready)={v / 2} rise=1 from={wake}",
                        f"let ready_t = t_rdy - {wake}", "echo \"RESULT ready $&ready_t\"",
                        f"meas tran v_min min v(vdd_bus) from={wake} to={w1}",
                        f"let droop = {v} - v_min", "echo \"RESULT droop $&droop\"",
                        f"meas tran v_min0 min v(vdd_bus) from={t.idle[0]} to={t.idle[0] + t.wake_window}",
                        f"let droop_idle = {v} - v_min0", "echo \"RESULT droop_idle $&droop_idle\""]
                       if seq else []),
                     f"meas tran i_peak min i(vdd) from={wake} to={w1}",
                     "let inrush = -i_peak", "echo \"RESULT inrush $&inrush\"",
                     f"meas tran q_w integ i(vdd) from={wake} to={w1}",
                     f"meas tran q_e integ i(vdd) from={e0} to={e1}",
                     f"let e_trans = -(q_w + q_e) * {v} - p_idle * {t.wake_window} - p_standby * {t.wake_window}",
                     "echo \"RESULT transition $&e_trans\""]
    probes = " ".join(["v(rin)", "v(ain)", "v(rout)", "v(aout)"] + [f"v(q{k})" for k in range(8)]
                      + (["v(vddv)"] if "VDDV" in ports and not ideal else []))
    # the step is the simulator's (truncation-error control), bounded by tmax: in the active and latency runs by
    # half the bench's step (the bridges see a crossing at the first time point past it, so a reaction comes up
    # to one time step late: bounded at 20 ps a run read up to 19.5 ps late), in the sleep bench's quiet
    # stretches by 50 ns
    tmax = STEP / 2 if bench in ("active", "latency") else 50e-9
    L += [".control", *([stop] if stop else []), _tran(end, tmax), *meas,
          f"wrdata waves.txt {probes}", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _tran(end: float, tmax: float) -> str:
    """The benches' transient: printed every STEP, the time step bounded by tmax, from zero (uic)."""
    bound = f"{tmax * 1e9:.6g}n" if tmax >= 1e-9 else f"{tmax * 1e12:.6g}p"
    return f"tran {STEP * 1e12:.0f}p {end} 0 {bound} uic"


def read_waves(path: Path, n_probes: int) -> list[list[float]]:
    rows = []
    for line in path.read_text().split("\n"):
        f = line.split()
        if len(f) >= 2 * n_probes:
            rows.append([float(f[0])] + [float(f[2 * i + 1]) for i in range(n_probes)])
    return rows


def rises(waves: list[list[float]], col: int, v: float, after: float = 0.0,
          before: float = float("inf")) -> list[list[float]]:
    """The rows at which the probe in column `col` rises through mid-swing, between two times."""
    out, prev = [], None
    for row in waves:
        if row[0] >= before:
            break
        a = row[col] > v / 2
        if prev is False and a and row[0] > after:
            out.append(row)
        prev = a
    return out


def reads(waves: list[list[float]], v: float, after: float = 0.0) -> list[int]:
    """The words on Q when Aout rises (the consumer's reads), after time `after`."""
    return [sum((row[5 + k] > v / 2) << k for k in range(8)) for row in rises(waves, 4, v, after)]


def pushed(waves: list[list[float]], v: float, after: float, before: float) -> int:
    """How many tokens the block took (Ain's rises) between two times."""
    return len(rises(waves, 2, v, after, before))


def run_bench(spice: Path, top: str, bench: str, work: Path, corner: str = "typ", t: Timeline = Timeline(),
              vdd: float | None = None, ideal: bool = False, env: Environment = ENV) -> tuple[dict, list[int]]:
    """The figures of one bench, and the words the consumer read (after the wake-up for the sleep bench). The
    sleep bench's figures include `pushed`: the tokens inside when the block went to sleep (the retained data
    are the LFSR's first `pushed` words)."""
    text = deck(spice, top, bench, corner, t, vdd=vdd, ideal=ideal, env=env)
    work.mkdir(parents=True, exist_ok=True)
    # not strict: a block too slow for the bench's window (a starved switch) measures no cycle, or nothing at
    # all; once the transient has run to its end (its waves written) that is a result (the figures missing,
    # the reads short), not a failed run. A deck that does not run still raises.
    waves = work / "waves.txt"
    waves.unlink(missing_ok=True)
    try:
        res = run(text, keep=work, timeout=3600, strict=False)
    except SpiceError:
        if not (waves.is_file() and waves.stat().st_size > 0):
            raise
        res = {}
    w = read_waves(work / "waves.txt", 13 if "v(vddv)" in text.split("wrdata")[-1] else 12)
    v = vdd or LIB_CORNERS[corner].vdd
    # reads after the reset (at power-up an output can float through mid-rail), after the wake-up when asleep
    after = t.sleep_on + t.asleep if bench == "sleep" else t.reset
    if bench == "sleep":
        res["pushed"] = pushed(w, v, t.counted, t.sleep_b_low)
    return res, reads(w, v, after=after) if bench != "latency" else []


def env_deck(env: Environment = ENV, corner: str = "typ") -> str:
    """The environment around a stand-in block (Ain and Rout follow Rin through two kit inverters each, loaded
    as the block's outputs are): its four reactions, measured as in the active bench."""
    c = LIB_CORNERS[corner]
    v = c.vdd
    t = Timeline(reset=1e-9, start=2e-9)
    L = [f"* the bench's environment around a stand-in block ({corner})", header(c), ".option klu method=gear",
         f"VDD vdd 0 {v}", f"VLOAD vload 0 {v}", f"VRST reset_b 0 PWL(0 0 {t.reset} 0 {t.reset + 0.1e-9} {v})",
         f"VPG pgo_a 0 PWL(0 0 {t.start} 0 {t.start + 0.1e-9} {v})", f"VCG cgo_a 0 {v}", *_env(v, env=env)]
    for out in ("ain", "rout"):
        L += kit_cell_flat("sg13g2_inv_1", f"S{out}0", {"A": "rin", "Y": f"{out}_n", "VDD": "vdd", "VSS": "0"})
        L += kit_cell_flat("sg13g2_inv_1", f"S{out}1", {"A": f"{out}_n", "Y": out, "VDD": "vdd", "VSS": "0"})
    L += loads(["ain", "rout"])
    L += [".control", _tran(20e-9, STEP / 2), *reaction_meas(v, t.counted), ".endc", ".end"]
    return "\n".join(L) + "\n"


def env_reactions(env: Environment = ENV, work: Path | None = None) -> dict:
    """The environment's four reactions (s) around the stand-in block."""
    return run(env_deck(env), keep=work)
