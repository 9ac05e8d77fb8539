"""Layer 9: the block. The FIFO's Verilog testbench (sleep with tokens inside), the routed gated block signed
off (kit DRC, NW.b1, kit LVS with VDD, VDDV and VSS separate), its two faults, static timing, an extracted
ngspice run, and clear errors on bad input."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adept_slice.block import fifo, measure, tb
from adept_slice.block.run import (DEFAULT_SLICES, BlockError, Variant, check_input, check_netlist_cells,
                                   run_variant)
from adept_slice.paths import BUILD, ROOT


@pytest.mark.parametrize("variant", fifo.VARIANTS)
def test_fifo_testbench_delivers_every_datum_in_order(variant, tmp_path):
    top, text = fifo.netlist(variant)
    net = tmp_path / f"{top}.v"
    net.write_text(text)
    r = tb.run(top, net, sleep=variant == "gated")
    assert r.ok, r.log[-1500:]
    assert len(r.read) == tb.STREAM
    if variant == "gated":
        assert r.pushed_before_sleep >= 2 and "AWAKE" in r.log      # tokens were inside during the sleep


def test_fifo_without_retention_latches_loses_its_tokens_in_sleep(tmp_path):
    """The testbench has teeth: the gated FIFO with kit latches (state on VDDV) in place of rlat."""
    import re
    top, text = fifo.netlist("gated")
    text = re.sub(r"rlat (\w+) \(\.D\(([^)]*)\), \.GATE\(([^)]*)\), \.SLEEP_B\(SLEEP_B\), \.Q\(([^)]*)\)\);",
                  r"sg13g2_dlhq_1 \1 (.D(\2), .GATE(\3), .Q(\4));", text)
    assert "rlat" not in text
    net = tmp_path / f"{top}.v"
    net.write_text(text)
    r = tb.run(top, net, sleep=True)
    assert not r.ok
    assert r.read[: r.pushed_before_sleep] != r.expected[: r.pushed_before_sleep]


def test_acknowledges_from_the_core_outputs_lose_tokens_on_wake_up(tmp_path):
    """Why the gated FIFO takes its acknowledges from c2rret's held Z: from the core outputs ZC (recomputed on
    VDDV as it comes back, while SLEEP_B is still low and a rising core output still sets the held state) a
    stage takes a token over its full neighbour: the testbench loses tokens."""
    import re
    top, text = fifo.netlist("gated")
    zc = {"z2": "r2", "z3": "r3", "Rout": "r4"}
    text, n = re.subn(r"(s\d_inv_aout \(\.A\()(z2|z3|Rout)\)", lambda m: m.group(1) + zc[m.group(2)] + ")", text)
    assert n == 3
    net = tmp_path / f"{top}.v"
    net.write_text(text)
    r = tb.run(top, net, sleep=True)
    assert not r.ok and r.read[: r.pushed_before_sleep] != r.expected[: r.pushed_before_sleep], r.log[-800:]


def _drivers(text: str) -> dict[str, tuple[str, str, str]]:
    """net -> (cell, instance, output pin) of a structural netlist of our cells and the kit's."""
    from adept_slice.layout import cells
    out = {}
    for cell, inst, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", body):
            net = net.strip()
            ours = cell in cells.all_cells()
            if (ours and any(p.name == pin and p.direction == "OUTPUT" for p in cells.get(cell).pins)) \
                    or (not ours and pin in ("Y", "X", "Q", "Z")):
                out[net] = (cell, inst, pin)
    return out


def test_gated_fifo_feeds_acknowledges_and_latch_enables_from_held_outputs():
    """The rule of the datasheets' asleep column, checked on the gated case: every acknowledge (the inverter of
    !Aout before a c2rret's B) and every latch enable (the inverter before rlat's GATE) is driven by an output
    the cell description calls held; the requests go on from ZC, which is lost; the README says so."""
    from adept_slice.layout import cells
    from adept_slice.paths import ROOT
    _, text = fifo.netlist("gated")
    drv = _drivers(text)
    held = lambda net: (lambda c, _, p: any(q.name == p and q.held for q in cells.get(c).pins)
                        if c in cells.all_cells() else False)(*drv[net])
    inv_in = {inst: a for inst, a in re.findall(r"sg13g2_inv_1\s+(\w+)\s*\(\.A\(([^)]*)\)", text)}
    acks = [a for i, a in inv_in.items() if i.endswith("_inv_aout") and a != "Aout"]
    les = [a for i, a in inv_in.items() if i.endswith("_inv_le")]
    assert len(acks) == fifo.STAGES - 1 and len(les) == fifo.STAGES
    assert all(held(n) for n in acks + les), [(n, drv[n]) for n in acks + les if not held(n)]
    reqs = {drv[n] for n in drv if drv[n][0] == "c2rret" and drv[n][2] == "ZC"}
    assert len(reqs) == fifo.STAGES and not any(q.held for q in cells.get("c2rret").pins if q.name == "ZC")
    readme = (ROOT / "README.md").read_text()
    assert not re.search(r"acknowledges[^.]*from the fast core output `ZC`", readme)
    assert re.search(r"acknowledges and latch enables from the held `Z`", readme)


def test_sleep_forces_every_output_on_vddv_alone():
    """In the testbench's sleep, c2rret's core output ZC (on VDDV) collapses and its held Z does not; rlat's Q
    is held; kit cells' outputs collapse."""
    _, text = fifo.netlist("gated")
    forced = set(tb._outputs(text))
    assert {("s1_ctl", "ZC"), ("s4_ctl", "ZC"), ("s1_inv_le", "Y"), ("s2_inv_aout", "Y")} <= forced
    assert not {("s1_ctl", "Z"), ("s4_ctl", "Z"), ("s1_lat0", "Q")} & forced


def test_bad_input_is_a_clear_error():
    with pytest.raises(BlockError, match="unknown block case"):
        check_input("nosuch", "lv", 4)
    with pytest.raises(BlockError, match="at least 1"):
        check_input("fifo4", "lv", 0)
    with pytest.raises(BlockError, match="flavour"):
        check_input("fifo4", "xv", 4)
    with pytest.raises(BlockError, match="cell sg13g2_nosuch_1 is in no LEF"):
        check_netlist_cells("module m (a);\n  sg13g2_nosuch_1 u1 (.A(a));\nendmodule\n")
    with pytest.raises(BlockError, match="pin Q is not a pin of sg13g2_inv_1"):
        check_netlist_cells("module m (a, b);\n  sg13g2_inv_1 u1 (.A(a), .Q(b));\nendmodule\n")


@pytest.mark.parametrize("args,msg", [(["block", "nosuch"], "unknown block case"),
                                      (["block", "fifo4", "--slices", "0"], "at least 1")])
def test_cli_bad_input_one_line_no_traceback(args, msg):
    p = subprocess.run([sys.executable, "-m", "adept_slice.cli", *args], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and msg in p.stderr and "Traceback" not in p.stderr


def test_environment_reacts_as_it_states():
    """The bench's producer and consumer around a stand-in block (Ain and Rout follow Rin through two kit
    inverters, loaded as the block's outputs are) react within a step of the time they state, both edges; the
    old bench's environment (adc_bridge delays left at their 1 ns default) fails every reaction, and one part
    made slower or faster fails its own reactions and no other."""
    import dataclasses
    from adept_slice.block import measure
    got = measure.env_reactions()
    assert measure.reaction_errors(got) == [], got
    assert 0.15e-9 < got["env_prod_rise"] < 0.25e-9 and got["env_cons_rise"] > got["env_prod_rise"], got
    old = measure.env_reactions(dataclasses.replace(measure.ENV, bridge_in=1e-9))
    assert len(measure.reaction_errors(old)) == len(measure.REACTIONS), old
    slow = measure.env_reactions(dataclasses.replace(measure.ENV, consumer=measure.ENV.consumer + 2 * measure.STEP))
    assert {e.split(":")[0] for e in measure.reaction_errors(slow)} == {"env_cons_rise", "env_cons_fall"}, slow
    fast = measure.env_reactions(dataclasses.replace(measure.ENV, producer=measure.ENV.producer - 2 * measure.STEP))
    assert {e.split(":")[0] for e in measure.reaction_errors(fast)} == {"env_prod_rise", "env_prod_fall"}, fast


def test_ready_gates_new_requests_and_holds_a_pending_one():
    """A sequenced block's READY falling while a request is pending (the FIFO full, asleep) must not withdraw it
    nor move the data; once acknowledged the request falls and, READY low, no new one is made. The environment
    alone, the block's Ain and READY driven by sources."""
    from adept_slice.block import measure
    from adept_slice.sim.spice import LIB_CORNERS, header, run
    c = LIB_CORNERS["typ"]
    v = c.vdd
    deck = "\n".join([
        "* READY and the producer", header(c), f"VRST reset_b 0 PWL(0 0 1n 0 1.1n {v})",
        f"VPG pgo_a 0 PWL(0 0 2n 0 2.1n {v})", "VCG cgo_a 0 0", "VROUT rout 0 0",
        f"VRDY ready 0 PWL(0 {v} 5n {v} 5.1n 0)", f"VAIN ain 0 PWL(0 0 10n 0 10.1n {v} 12n {v} 12.1n 0)",
        *measure._env(v, ready=True), ".control", "tran 10p 16n 0 10p",
        "meas tran held min v(rin) from=3n to=10n", "meas tran after max v(rin) from=11n to=16n",
        *[f"meas tran d{k} find v(d{k}) at=9.9n" for k in range(8)],
        'echo "RESULT held $&held"', 'echo "RESULT after $&after"',
        *[f'echo "RESULT d{k} $&d{k}"' for k in range(8)], ".endc", ".end", ""])
    r = run(deck)
    assert r["held"] > 0.9 * v, r                      # READY fell at 5 ns: the request stays up
    assert r["after"] < 0.1 * v, r                     # acknowledged at 10 ns: down, and no new one
    assert sum((r[f"d{k}"] > v / 2) << k for k in range(8)) == measure.SEED, r      # the data did not move


@pytest.mark.parametrize("key", [k for k, *_ in measure.REACTIONS])
def test_reaction_gate_just_past_either_side(key):
    """The reaction gate on one reaction at a time: a step off either way passes, just past it fails, a
    reaction not measured fails; the other three stay exact."""
    from adept_slice.block import measure
    env, tol = measure.ENV, measure.STEP
    exact = {k: env.reaction(who) for k, who, *_ in measure.REACTIONS}
    for off, fails in ((tol * 0.95, False), (-tol * 0.95, False), (tol * 1.05, True), (-tol * 1.05, True)):
        got = measure.reaction_errors({**exact, key: exact[key] + off})
        assert [e.split(":")[0] for e in got] == ([key] if fails else []), (off, got)
    assert [e.split(":")[0] for e in measure.reaction_errors({k: x for k, x in exact.items() if k != key})] == [key]


def test_bench_loads_outputs_with_kit_inverters_and_the_tied_block_does_not_sleep(tmp_path):
    """Every output of the block (Q, Ain, Rout) drives four kit sg13g2_inv_1 (the kit's schematic devices, on
    their own supply), no capacitor; the data change on the producer's withdrawn request; the tied block (VDDV
    on VDD) gets the sleep bench without a sleep."""
    from adept_slice.block import measure
    from adept_slice.sim.spice import FANOUT
    net = tmp_path / "b.spice"
    net.write_text(".subckt fifo4_gated Rin Ain Rout Aout D[0] Q[0] Q[1] RESET_B SLEEP SLEEP_B VDD VDDV VSS\n.ends\n")
    d = measure.deck(net, "fifo4_gated", "sleep")
    for o in ("q0", "q1", "ain", "rout"):
        gates = re.findall(rf"^XN0L{o}_\d+ \S+ {o} 0 0 sg13_lv_nmos w=740.00n l=130.00n", d, re.M)
        assert len(gates) == FANOUT and len(re.findall(rf"^XP0L{o}_\d+ \S+ {o} vload vload sg13_lv_pmos", d, re.M)) \
            == FANOUT, o
    assert not re.search(r"^C\S* (q\d|ain|rout) 0", d, re.M)
    assert re.search(r"^Alf0 \S+ rin_n ", d, re.M) and "Arinn rin_d rin_n inv" in d
    assert "VSL sleep 0 PWL" in d and "Sbleed" in d and "standby" in d
    t = measure.deck(net, "fifo4_gated", "sleep", ideal=True)
    assert "VSL sleep 0 0" in t and "Sbleed" not in t and "standby" not in t and "idle" in t
    assert re.search(r"^XDUT .* vdd vdd 0 fifo4_gated$", t, re.M)


def test_own_costs_table_keeps_the_sense_of_each_ratio():
    """The report's gating / cells split: a gated block 10 % slower than itself tied reads +10 %, the tied block
    5 % faster than the ungated reads -5 %, never the other way round."""
    from adept_slice.block.run import TIED, Result, _own_costs
    mk = lambda tag, c: Result(tag, figures={"active.cycle": c, "active.latency": c, "active.energy": c,
                                             "sleep.idle": c})
    rows = _own_costs({"gated_lv_n20": mk("gated_lv_n20", 1.1 * 0.95), "gated_lv_n20" + TIED:
                       mk("gated_lv_n20" + TIED, 0.95), "ungated": mk("ungated", 1.0)})
    text = "\n".join(rows)
    assert re.search(r"\| gating: gated_lv_n20 against gated_lv_n20_tied \| \+10\.0 % \|", text), text
    assert re.search(r"\| cells: gated_lv_n20_tied against ungated \| -5\.0 % \|", text), text
    assert re.search(r"\| both: gated_lv_n20 against ungated \| \+4\.5 % \|", text), text


@pytest.fixture(scope="module")
def gated_lv():
    """The gated block with lv slices, through P&R, signoff, extraction and STA (no long benches)."""
    return run_variant(Variant("fifo4", "gated", "lv", DEFAULT_SLICES), jobs=2, benches=())


def test_gated_block_routes_and_signs_off(gated_lv):
    r = gated_lv
    assert r.tb_ok and r.drvs == 0, r
    assert r.drc_ok, r.drc
    assert r.well.startswith("clean"), r.well
    assert r.lvs_ok, r.lvs
    assert r.areas["switch"] > 0 and r.areas["retention"] > 0


def test_sta_times_the_forward_path_with_the_loops_cut(gated_lv):
    """At every corner of the specification: a constrained forward path and acknowledge arcs, the bundling
    constraints met, latency rising from fast to typ to slow. (The latency budget's slack is a figure of the
    report and a target of the unmet list, not a verdict here.)"""
    from adept_slice.sim.spice import KIT_CORNERS
    assert set(gated_lv.sta) == set(KIT_CORNERS)
    for c, s in gated_lv.sta.items():
        assert all(x > 0 for x in s["forward"]) and all(x > 0 for x in s["acknowledge"]), c
        assert min(s["margin"].values()) >= 0, (c, s["margin"])
    lat = {c: gated_lv.sta[c]["latency"] for c in ("fast", "typ", "slow")}
    assert lat["fast"] < lat["typ"] < lat["slow"], lat


def test_sta_reads_the_specifications_sdc_and_rc_rules_at_every_corner(gated_lv):
    """The SDC files each STA run read and the RC rules its log says it read, field by field against the
    specification."""
    from adept_slice.block.sta import rc_of_log
    from adept_slice.verify import conform
    runs = {}
    for c, s in gated_lv.sta.items():
        sdc_file = Path(s["sdc"])
        assert conform.sdc_mismatches(sdc_file.read_text(), "gated") == [], (c, sdc_file)
        log = sdc_file.with_name(f"sta_{c}.log").read_text()
        runs[c] = rc_of_log(log)
        assert runs[c] == (s["rc"], s["rc_model"]), c
        assert f"read_sdc {sdc_file}" in sdc_file.with_name(f"sta_{c}.tcl").read_text()
    assert conform.rc_mismatches(runs) == []


def test_extracted_block_latency_in_ngspice_near_sta(gated_lv):
    from adept_slice.block import measure
    figures, _ = measure.run_bench(Path(gated_lv.spice), "fifo4_gated", "latency",
                                   BUILD / "block" / "fifo4" / "test_latency")
    lat = figures["latency"] * 1e9
    assert 0.5 < gated_lv.sta["typ"]["latency"] / lat < 2.0, (lat, gated_lv.sta["typ"]["latency"])


def test_extracted_block_keeps_its_tokens_through_a_collapsed_vddv(gated_lv):
    """The sleep bench on the extracted block: tokens pushed in, the switch opened and VDDV pulled to ground by
    the bench's bleed, then woken: every token comes out in order; the standby power is settled (the last two
    quarters of the sleep agree) and below the idle power awake."""
    from adept_slice.block import measure
    from adept_slice.block.fifo import function
    figures, reads = measure.run_bench(Path(gated_lv.spice), "fifo4_gated", "sleep",
                                       BUILD / "block" / "fifo4" / "test_sleep")
    assert len(reads) >= 4 and reads == [function(x) for x in measure.lfsr(len(reads))], reads
    assert 2 <= figures["pushed"] <= len(reads), figures        # tokens were inside while it slept
    assert figures["vddv_asleep"] < 0.1, figures
    assert 0 < figures["standby"] < figures["idle"], figures
    assert abs(figures["standby_early"] / figures["standby"] - 1) < 0.10, figures
    assert 0 < figures["wake"] < measure.Timeline().sleep_b_delay and figures["transition"] > 0, figures


def test_vdd_shorted_to_a_followpin_rail_fails_lvs(gated_lv):
    """The deliberate test bug tests/fixtures/faults/block_vdd_rail_short.py planted in a copy of the routed
    block's GDS: LVS fails on the copy and passes on the block itself."""
    import importlib.util
    path = Path(__file__).parent / "fixtures" / "faults" / "block_vdd_rail_short.py"
    spec = importlib.util.spec_from_file_location("fault_block_vdd_rail_short", path)
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    r = fault.plant(BUILD / "block" / "fifo4" / gated_lv.tag, BUILD / "block" / "fifo4" / "fault_rail")
    assert not r.ok, r.detail
    assert gated_lv.lvs_ok, gated_lv.lvs


def test_switch_column_left_out_fails_lvs(gated_lv):
    """The deliberate test bug tests/fixtures/faults/block_no_switch.py planted in a copy of the routed block's
    GDS: LVS fails on the copy and passes on the block itself."""
    import importlib.util
    path = Path(__file__).parent / "fixtures" / "faults" / "block_no_switch.py"
    spec = importlib.util.spec_from_file_location("fault_block_no_switch", path)
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    r = fault.plant(BUILD / "block" / "fifo4" / gated_lv.tag, BUILD / "block" / "fifo4" / "fault_noswitch")
    assert not r.ok, r.detail
    assert gated_lv.lvs_ok, gated_lv.lvs


@pytest.mark.parametrize("variant", fifo.VARIANTS)
def test_committed_case_netlists_are_the_generators(variant):
    """tests/cases/fifo4/*.v (the case as a reader sees it) are exactly what the flow places and routes."""
    top, text = fifo.netlist(variant)
    assert (ROOT / "tests" / "cases" / "fifo4" / f"{top}.v").read_text() == text, \
        "regenerate with: python -m adept_slice.block.fifo tests/cases/fifo4"


def test_loop_search_brackets_the_smallest_count_that_meets():
    """The loop's search on a model block: the penalty falls with N and meets the target from N = 7 on; energy
    falls with fewer slices. The search must end on 7 with 6 known to miss, within the round limit."""
    from types import SimpleNamespace
    from adept_slice.block.loop import search
    calls = []

    def evaluate(n):
        calls.append(n)
        return SimpleNamespace(meets=n >= 7, energy=100 + n)
    stop = search(2, evaluate, max_rounds=10)
    assert "N = 6 misses, N = 7 meets" in stop, (stop, calls)
    assert len(calls) == len(set(calls)) <= 10
    calls.clear()
    assert search(2, evaluate, max_rounds=2).startswith("round limit")
    # a target nothing meets ends on the round limit, never loops
    calls.clear()
    stop = search(1, lambda n: calls.append(n) or SimpleNamespace(meets=False, energy=1.0), max_rounds=5)
    assert stop.startswith("round limit") and len(calls) == 5


def test_loop_search_side_by_side_closes_in_fewer_rounds():
    """Three counts a round (the loop's default): from a first size of 19 on the same model block, the bracket
    6 | 7 closes in two rounds; every count is measured once; a round's counts run side by side."""
    import threading
    import time
    from types import SimpleNamespace
    from adept_slice.block.loop import search
    calls, rounds, running, most = [], [], [0], [0]
    lock = threading.Lock()

    def evaluate(n):
        with lock:
            calls.append(n)
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.2)                     # a measurement takes a while: the round's others start meanwhile
        with lock:
            running[0] -= 1
        return SimpleNamespace(meets=n >= 7, energy=100 + n, penalty=0.1 * 7 / n)
    stop = search(19, evaluate, max_rounds=4, target=0.1, width=3, on_round=lambda k, c: rounds.append(list(c)))
    assert "N = 6 misses, N = 7 meets" in stop, (stop, rounds)
    assert len(rounds) == 2 and all(len(r) <= 3 for r in rounds) and rounds[0] == [19, 10, 5], rounds
    assert len(calls) == len(set(calls)) and most[0] == 3
    # counts measured before (another penalty's run) are taken first, as round 0, and narrow the first round
    rounds.clear()
    stop = search(19, evaluate, max_rounds=1, target=0.1, width=3, on_round=lambda k, c: rounds.append((k, list(c))),
                  known=[20, 10, 5])
    assert "N = 6 misses, N = 7 meets" in stop and rounds == [(0, [20, 10, 5]), (1, [9, 7, 6])], (stop, rounds)
    # a smaller count that meets but costs more energy ends the search there
    stop = search(19, lambda n: SimpleNamespace(meets=n >= 3, energy=100 - n if n > 8 else 200, penalty=0.05),
                  max_rounds=4, target=0.1, width=3)
    assert "costs more energy" in stop, stop
    # a count that misses with a known penalty is raised towards n * penalty / target, not past 4n
    seen = []
    search(2, lambda n: seen.append(n) or SimpleNamespace(meets=n >= 12, energy=1.0, penalty=0.1 * 12 / n),
           max_rounds=3, target=0.1, width=2)
    assert sorted(seen[:2]) == [1, 2] and 8 in seen and max(seen) <= 16, seen


def test_block_figures_for_the_unmet_list():
    """The block report's figures (reports/block_fifo4.json): penalties and core area of each gated flavour
    against the ungated block, the sequencer's K = 4 against K = 1, from the results as measured."""
    from adept_slice.block.run import Result, block_figures
    mk = lambda tag, **f: Result(tag, figures=f, core_area=f.pop("area", 0.0))
    res = {"ungated": mk("ungated", **{"active.latency": 2.0, "active.cycle": 3.0, "area": 100.0}),
           "gated_lv_n20": mk("gated_lv_n20", **{"active.latency": 2.2, "active.cycle": 3.3, "area": 150.0}),
           "gated_lv_n20_k1": mk("gated_lv_n20_k1", **{"sleep.inrush": 4.0, "sleep.ready": 1.0}),
           "gated_lv_n20_k4": mk("gated_lv_n20_k4", **{"sleep.inrush": 1.0, "sleep.ready": 2.5})}
    F = block_figures(res, 12.0)
    assert F["penalty"]["latency"]["lv"] == pytest.approx(0.1) and F["penalty"]["cycle"]["lv"] == pytest.approx(0.1)
    assert F["area_ratio"]["lv"] == pytest.approx(1.5) and F["wall_s"] == 12.0
    assert F["seq"]["inrush_ratio_k4"]["lv"] == pytest.approx(0.25) and F["seq"]["ready_ratio_k4"]["lv"] == 2.5
    assert "hv" not in F["penalty"]["latency"]


def test_block_run_wall_time_counts_only_a_full_run():
    """The block-run budget is measured on a run that made every step: a run that found steps cached keeps the
    last full run's figure (or none)."""
    from adept_slice.block.run import TIED, Result, block_figures
    full = {"ungated": Result("ungated", times={"pnr": 10.0, "spice_active": 100.0})}
    assert block_figures(full, 500.0)["wall_s_full"] == 500.0
    part = {"ungated": Result("ungated", times={"pnr": 0.0, "spice_active": 100.0}, cached=["pnr"])}
    assert block_figures(part, 120.0)["wall_s_full"] is None
    kept = block_figures(part, 120.0, {"wall_s_full": 500.0, "wall_s_full_text": "t"})
    assert kept["wall_s_full"] == 500.0 and kept["wall_s_full_text"] == "t"
    # a block measured again with VDDV tied finds its gated block's layout steps made by this run: still full
    tied = dict(full, **{"ungated" + TIED: Result("ungated" + TIED, times={"pnr": 0.0, "spice_active": 90.0},
                                                   cached=["pnr"])})
    assert block_figures(tied, 500.0)["wall_s_full"] == 500.0


def test_sta_refuses_drivers_without_parasitics():
    """The STA reads the extraction through SPEF and checks that every driver with a load got its parasitics
    (extract_parasitics alone had left every net of the block unannotated); a driver whose net reaches nothing
    needs none."""
    from adept_slice.block.sta import dangling, unannotated
    verilog = ("module m (a, y);\n  input a;\n  output y;\n  wire n1;\n  wire n2;\n"
               "  sg13g2_inv_1 u1 (.A(a), .Y(n1));\n  sg13g2_inv_1 u2 (.A(n1),\n    .Y(y));\n"
               "  sg13g2_inv_1 u3 (.A(a), .Y(n2));\nendmodule\n")
    assert dangling(verilog) == {"u3/Y"}
    log = ("ANNOT\nFound 2 unannotated drivers.\n u1/Y\n u3/Y\nFound 0 partially unannotated drivers.\n"
           "ENDANNOT\n")
    assert unannotated(log) - dangling(verilog) == {"u1/Y"}
    with pytest.raises(RuntimeError, match="counts 2 unannotated drivers but lists 1"):
        unannotated(log.replace(" u1/Y\n", ""))
