"""adept-slice: build, check and report power-gated asynchronous control slices for IHP SG13G2."""
from __future__ import annotations

import argparse
import sys
import time

from adept_slice.jobs import parallel, progress
from adept_slice.layout import cells
from adept_slice.paths import REPORTS, ROOT


def cmd_list(a):
    for n in cells.all_cells():
        s = cells.get(n)
        d = s.build()
        print(f"{n:10s} {d.width / 1000:6.2f} µm ({d.sites:2d} sites)  {s.klass:12s} {s.function}")
    return 0


def cmd_build(a):
    from adept_slice.layout.build import build
    for n in cells.resolve(a.cells):
        d, gds = build(n)
        print(f"{n}: {gds.relative_to(ROOT)} ({d.width / 1000:.2f} x {d.height / 1000:.2f} µm)")
    return 0


def _check(kind):
    def run(a):
        from adept_slice.verify import checks
        res = parallel(getattr(checks, kind), cells.resolve(a.cells), kind.upper(), a.jobs)
        for n, r in res.items():
            print(f"{n}: {kind.upper()} {'PASS' if r.ok else 'FAIL'} {r.detail}")
        return 0 if all(r.ok for r in res.values()) else 1
    return run


def cmd_rule_edges(a):
    from adept_slice.verify.ruleedges import run_rule_edges
    return 0 if run_rule_edges(ROOT / "reports" / "rule_edges.md", progress) else 1


def cmd_pex(a):
    from adept_slice.layout.build import build, cell_dir
    from adept_slice.sim.pex import extract
    for n in cells.resolve(a.cells):
        d, gds = build(n)
        out = extract(gds, n, cell_dir(n) / "pex", mode=a.mode)
        print(f"{n}: {out.relative_to(ROOT)}")
    return 0


def cmd_switch_report(a):
    from adept_slice.reports.switch import report
    report(ROOT / "reports" / "switch.md", progress, jobs=a.jobs)
    return 0


def cmd_pg_report(a):
    from adept_slice.reports.pgcells import report
    report(ROOT / "reports" / "pg_cells.md", progress, jobs=a.jobs)
    return 0


def cmd_sequencer_report(a):
    from adept_slice.reports.sequencer import report
    report(ROOT / "reports" / "sequencer.md", progress, jobs=a.jobs)
    return 0


def cmd_arbitration_report(a):
    from adept_slice.reports.arbitration import report
    report(ROOT / "reports" / "arbitration.md", progress, jobs=a.jobs)
    return 0


def cmd_char(a):
    from adept_slice.reports.signoff import write_char_time
    from adept_slice.sim.char import characterise_many
    from adept_slice.views.liberty import write
    from adept_slice.sim.spice import KIT_CORNERS
    corners = [a.corner] if a.corner else list(KIT_CORNERS)
    names = cells.resolve(a.cells)
    t0 = time.time()
    got = characterise_many([n for n in names if cells.get(n).logic is not None], corners, a.jobs, progress)
    for c in corners:
        write(c, jobs=a.jobs, progress=progress, fresh=tuple(names))
    progress(f"characterisation of {len(corners)} corner(s) in {time.time() - t0:.0f} s")
    progress(f"wrote {write_char_time(got, a.jobs, time.time() - t0).relative_to(ROOT)}")
    return 0


def cmd_views(a):
    from adept_slice.views.datasheet import write_datasheet
    from adept_slice.reports.signoff import write_library_lef
    from adept_slice.views.verilog import write as write_verilog
    names = cells.resolve(a.cells)       # an unknown name stops here, before anything is written
    write_library_lef()
    v = write_verilog(a.jobs)
    progress(f"wrote {v.relative_to(ROOT)} and its blackbox file")
    for n in names:
        progress(f"datasheet {write_datasheet(n, a.jobs).relative_to(ROOT)}")
    return 0


def cmd_equiv(a):
    from adept_slice.sim.equiv import equiv, equiv_corners
    names = [n for n in cells.resolve(a.cells) if cells.get(n).logic is not None]
    corners = [a.corner] if a.corner else list(equiv_corners())
    bad = 0
    for n in names:
        for c in corners:
            r = equiv(n, corner_key=c)
            print(f"{n} {c}: EQUIV {'PASS' if r.ok else 'FAIL'} {r.detail}")
            bad += not r.ok
    return 1 if bad else 0


def cmd_kit_compare(a):
    from adept_slice.reports.kitcompare import report
    report(ROOT / "reports" / "kit_compare.md", progress)
    return 0


def cmd_topology(a):
    from adept_slice.reports.topology import report
    _, best = report(ROOT / "reports" / "c_topology.md", progress)
    return 0 if best == "conventional" else 1


def cmd_signoff(a):
    from adept_slice.reports.signoff import signoff
    t0 = time.time()
    ok = signoff(cells.resolve(a.cells), a.jobs, progress)
    progress(f"signoff {'PASS' if ok else 'FAIL'} in {time.time() - t0:.0f} s")
    return 0 if ok else 1


def cmd_release(a):
    from adept_slice.views.release import ReleaseRefused, release
    try:
        out = release()
    except ReleaseRefused as e:
        print(f"adept-slice release refused: {e}", file=sys.stderr)
        return 1
    print(f"release: {out.relative_to(ROOT)}")
    return 0


def cmd_unmet(a):
    from adept_slice.reports.unmet import missing_items, unmet_targets, write
    out = write()
    progress(f"wrote {out.relative_to(ROOT)}: {len(unmet_targets())} target(s) not met, "
             f"{len(missing_items())} item(s) not built")
    return 0


def cmd_liberty_check(a):
    from adept_slice.reports.libcheck import findings, write
    found = findings(progress)
    progress(f"wrote {write(found).relative_to(ROOT)}: {len(found)} finding(s)")
    return 0


def cmd_ci_time(a):
    from adept_slice.reports.ci_time import record
    out = record(a.minutes, a.cores, a.tests or "")
    progress(f"wrote {out.relative_to(ROOT)}")
    return 0


def cmd_block(a):
    from adept_slice.block.run import block_case, check_input
    flavours = ("lv", "hv") if a.flavour in (None, "both") else (a.flavour,)
    check_input(a.case, None, a.slices)
    out, res = block_case(a.case, flavours, a.slices, a.jobs, progress,
                          cmd="adept-slice " + " ".join(sys.argv[1:]) if sys.argv[1:2] else "adept-slice block")
    progress(f"wrote {out.relative_to(ROOT)}")
    bad = [t for t, r in res.items() if not r.ok]
    if bad:
        progress(f"block: failing: {', '.join(bad)}")
    return 0 if not bad else 1


def cmd_loop(a):
    from adept_slice.block.loop import PENALTIES, run_case
    flavours = ("lv", "hv") if a.flavour in (None, "both") else (a.flavour,)
    if a.rounds < 1 or a.width < 1:
        raise ValueError(f"--rounds and --width want at least 1 (got {a.rounds}, {a.width})")
    for penalty in ([a.penalty] if a.penalty is not None else sorted(PENALTIES, reverse=True)):
        outs = run_case(a.case, penalty, flavours, a.jobs, progress, max_rounds=a.rounds, width=a.width)
        for o in outs:
            progress(f"wrote {o.relative_to(ROOT)}")
    return 0


def cmd_rerun(a):
    from adept_slice.block.loop import PENALTIES, rerun_case
    from adept_slice.block.rerun import TOLERANCE, write_report
    t0 = time.time()
    flavour = a.flavour or "lv"
    a.penalty = min(PENALTIES) if a.penalty is None else a.penalty
    rows, deck_dir = rerun_case(a.case, a.penalty, flavour, progress)
    for k, rec, got, ok in rows:
        print(f"{k}: loop {rec:.4g}, rerun {got if got is None else f'{got:.4g}'} "
              f"{'ok' if ok else f'DIFFERS > {TOLERANCE:.0%}'}")
    print(f"decks: {deck_dir.relative_to(ROOT)}")
    out = write_report(REPORTS / f"rerun_{a.case}_p{round(a.penalty * 100):02d}_{flavour}.md",
                       f"adept-slice rerun {a.case} --penalty {a.penalty:g} --flavour {flavour}", deck_dir, rows,
                       time.time() - t0)
    progress(f"wrote {out.relative_to(ROOT)}")
    return 0 if rows and all(r[3] for r in rows) else 1


CELLS_HELP = "cell names, or 'all' for the whole library (required: nothing runs on all cells unasked)"

# verb: (function, one-line help, what it does in full)
VERBS = {
    "list": (cmd_list, "list the cells with their widths",
             "Every cell of the library: width in µm (and in 0.48 µm sites), LEF class, function."),
    "build": (cmd_build, "draw GDS into build/CELL/",
              "Draws each cell with gdstk from the kit rule table into build/CELL/CELL.gds (cached: a rerun only "
              "redraws what changed)."),
    "drc": (_check("drc"), "kit DRC (every table but density, extra rules on)",
            "Runs the kit's run_drc.py on each cell; exits 1 on a violation."),
    "lvs": (_check("lvs"), "port order and kit LVS against cdl/CELL.cdl",
            "Checks the .SUBCKT and *.PININFO port order against the cell's pins, then runs the kit's run_lvs.py "
            "against the hand-written CDL; a pass needs the order, the match message and no port mismatch. Exits 1 "
            "on a failure."),
    "abut": (_check("abut"), "DRC of the cell beside every kit CORE cell",
             "Kit DRC of each cell beside every kit CORE cell of the kit LEF, on both sides, each in both mirrors, "
             "between flipped kit rows (cells of a switch block inside their block, iso_l ... iso_r); the switch "
             "wells' NW_b1 where the cell has one. It runs the kit DRC of the group of cells it belongs to "
             "(about 5 core-minutes). Exits 1 on a violation."),
    "signoff": (cmd_signoff, "every check, LEF, Liberty, Verilog, equiv; rows of reports/signoff.md",
                "DRC, LVS and abutment of the named cells; the library LEF (read back by OpenROAD), the Liberty of "
                "the kit's six corners, the Verilog models and the extracted-vs-Verilog equivalence. The cells' rows of "
                "reports/signoff.md are replaced, other cells' rows kept. 'all' characterises the library again: over an hour on 8 cores. Exits 1 "
                "on a failure."),
    "pex": (cmd_pex, "Magic extraction into build/CELL/pex/",
            "Magic extraction of each cell (--mode rc: resistances and capacitances, cc: coupling only)."),
    "char": (cmd_char, "characterise extracted netlists; writes lib/adept_slice_*.lib",
             "ngspice characterisation of the named logic cells on their extracted netlists (7x7 delay, "
             "transition and energy tables, pin capacitance, leakage per state), then the library Liberty of "
             "each corner; their rows of reports/char_time.md are replaced, others kept."),
    "views": (cmd_views, "LEF, Verilog models (and blackbox), datasheets",
              "Writes the library LEF, verilog/adept_slice.v (simulation models) and verilog/adept_slice_blackbox.v "
              "(for Yosys and other netlist readers), and docs/cells/CELL.md for the named cells."),
    "equiv": (cmd_equiv, "extracted ngspice run against the Verilog model",
              "Simulates each logic cell's extracted netlist through a sequence covering every state and input "
              "change and compares output values and delays with the Verilog model. Exits 1 on a mismatch."),
    "switch-report": (cmd_switch_report, "header slices at 4 corners; writes reports/switch.md",
                      "Extracted header simulations: Ron, Ioff, gate capacitance at four corners, lv length sweep."),
    "topology": (cmd_topology, "C-element topology by measurement; writes reports/c_topology.md",
                 "Compares C-element topologies by extracted simulation; exits 1 if the conventional one is not "
                 "the best."),
    "kit-compare": (cmd_kit_compare, "our cells against kit-cell equivalents; writes reports/kit_compare.md",
                    "Area, delay, energy and leakage of our cells against the kit cells that do the same."),
    "pg-report": (cmd_pg_report, "sleep, hold, fault, wake-up of ohc, c2ret, rlat; writes reports/pg_cells.md",
                  "Holding through a collapsed VDDV, faults and wake-up time of the power-gating cells."),
    "sequencer-report": (cmd_sequencer_report, "seq chains K = 1, 2, 4, ohc_f hold; writes reports/sequencer.md",
                         "Extracted sleep-sequencer chains: inrush, wake-up, sleep and faults against waking all "
                         "slices at once; sensing against a matched delay; ohc_f through a floating VSSV."),
    "arbitration-report": (cmd_arbitration_report, "mutex races, lctl chain, matched delays; "
                           "writes reports/arbitration.md",
                           "mutex2 races and metastability, the lctl chain, matched delays against FO4."),
    "rule-edges": (cmd_rule_edges, "rule-edge DRC test; writes reports/rule_edges.md",
                   "Draws every rule at its limit and one grid step inside it and checks the kit DRC tells them apart."),
    "block": (cmd_block, "P&R, signoff, extraction and measurement of a block; writes reports/block_CASE.md",
              "Runs the block case (fifo4) gated with lv and hv switch slices and both baselines (ungated, kit-only) "
              "through netlist, Verilog testbench, OpenROAD place and route, GDS, kit DRC, NW.b1, kit LVS, Magic "
              "extraction, STA and ngspice measurement; every step cached under build/block/. Exits 1 when a check "
              "fails."),
    "loop": (cmd_loop, "the sizing loop on a block; writes reports/loop_CASE_pNN.md",
             "Sizes the switch (slice count) of the gated block for the lowest energy per handshake within the "
             "delay penalty against the ungated block, from post-layout measurements (adept_slice/block/loop.py)."),
    "rerun": (cmd_rerun, "the loop winner's decks rerun in a fresh ngspice, compared within the spec's tolerance",
              "Copies the winner's extracted netlist and bench decks into build/rerun/, runs each in a fresh ngspice "
              "and compares cycle time, energy per handshake and leakage with the loop's figures."),
    "unmet": (cmd_unmet, "the list of targets not met and items not built; writes reports/unmet.md",
              "Reads the specification's targets (spec/targets.toml) against the figures each report keeps beside it "
              "(reports/NAME.json) and the items it names against what is built, and writes reports/unmet.md."),
    "liberty-check": (cmd_liberty_check, "the committed Liberty against its benches; writes reports/liberty_check.md",
                      "Holds the six committed Liberty files, every cell, to the arc, capacitance and leakage benches "
                      "and every entry to its neighbours, and lists every finding (views/committed.py)."),
    "ci-time": (cmd_ci_time, "record a CI run's wall time; writes reports/ci_time.md",
                "Records the wall time of one `bash .ci/run` (which calls it at its end) on this many cores (default: "
                "the cores this process may use) beside the specification's CI budget; the runs on other core counts "
                "stay as the report held them."),
    "release": (cmd_release, "tarball of the views and fresh GDS",
                "Refused (exit 1, the rows printed) while reports/unmet.md lists a target not met or an item not "
                "built."),
}
TAKES_CELLS = {"build", "drc", "lvs", "abut", "signoff", "pex", "char", "views", "equiv"}

# what each verb needs installed besides the kit and the ORFS platform (every verb but unmet draws cells, whose
# frame reads the platform's router tracks), checked before it starts: a missing one is one line and exit 2
_KIT_TOOLS = ("kit-python",)
_SIM = ("magic", "ngspice")
_FLOW = ("openroad", "sta", "iverilog", "vvp", "klayout", *_KIT_TOOLS, *_SIM)
NEEDS: dict[str, tuple[str, ...] | None] = {
    "list": (), "build": (), "drc": _KIT_TOOLS, "lvs": _KIT_TOOLS, "abut": _KIT_TOOLS, "rule-edges": _KIT_TOOLS,
    "pex": ("magic",), "char": _SIM, "views": ("openroad", "klayout", *_SIM),
    "equiv": (*_SIM, "iverilog", "vvp"), "signoff": _FLOW, "switch-report": _SIM, "topology": _SIM,
    "kit-compare": _SIM, "pg-report": (*_SIM, *_KIT_TOOLS), "sequencer-report": _FLOW,
    "arbitration-report": _SIM, "block": _FLOW, "loop": _FLOW, "rerun": ("ngspice",),
    "unmet": None, "ci-time": None, "release": _KIT_TOOLS, "liberty-check": _SIM,
}


def main(argv=None) -> int:
    import os
    from adept_slice.needs import NotInstalled, require
    from adept_slice.spec import SpecError, load
    try:
        load()                      # a broken specification is one line, before anything reads it
    except SpecError as e:
        print(f"adept-slice: {e}", file=sys.stderr)
        return 2
    ap = argparse.ArgumentParser(prog="adept-slice", description=__doc__,
                                 epilog="The kit is read from $PDK_ROOT/ihp-sg13g2 (default /opt/pdk), ORFS from "
                                        "$FLOW_HOME (default /opt/orfs/flow). 'adept-slice VERB --help' for a verb.")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2, help="parallel cells or simulations")
    sub = ap.add_subparsers(dest="verb", required=True, metavar="VERB")
    for verb, (fn, hlp, desc) in VERBS.items():
        p = sub.add_parser(verb, help=hlp, description=desc)
        if verb in TAKES_CELLS:
            p.add_argument("cells", nargs="+", metavar="CELL", help=CELLS_HELP)
        if verb == "pex":
            p.add_argument("--mode", choices=("rc", "cc"), default="rc", help="rc (default) or cc extraction")
        if verb in ("block", "loop", "rerun"):
            p.add_argument("case", help="block case (fifo4)")
            p.add_argument("--flavour", choices=("lv", "hv", "both"), help="switch flavour (default: both)")
        if verb == "block":
            p.add_argument("--slices", type=int, help="header slices in the switch column (default 20: one per row)")
        if verb in ("loop", "rerun"):
            from adept_slice import spec
            pens = ", ".join(f"{x:g}" for x in spec.value("loop.penalties"))
            p.add_argument("--penalty", type=float, help="delay penalty target as a fraction (default: "
                           + (f"each of the specification's, {pens}" if verb == "loop" else f"the smallest of {pens}")
                           + ")")
        if verb == "loop":
            from adept_slice.block.loop import MAX_ROUNDS, WIDTH
            p.add_argument("--rounds", type=int, default=MAX_ROUNDS,
                           help=f"at most this many search rounds per flavour (default {MAX_ROUNDS})")
            p.add_argument("--width", type=int, default=WIDTH,
                           help=f"slice counts measured side by side in a round (default {WIDTH})")
        if verb == "equiv":
            from adept_slice.sim.equiv import equiv_corners
            from adept_slice.sim.spice import KIT_CORNERS
            p.add_argument("--corner", choices=tuple(KIT_CORNERS),
                           help="one corner (default: the typical and the slow, " + ", ".join(equiv_corners()) + ")")
        if verb == "ci-time":
            p.add_argument("minutes", type=float, help="wall time of the run in minutes")
            p.add_argument("--cores", type=int, help="cores the run had (default: the cores this process may use)")
            p.add_argument("--tests", help="what the test runner's last line said, e.g. '1084 passed'")
        if verb == "char":
            from adept_slice.sim.spice import KIT_CORNERS
            p.add_argument("--corner", choices=tuple(KIT_CORNERS),
                           help="one corner (default: all six: " + ", ".join(
                               f"{k} = {c.name}" for k, c in KIT_CORNERS.items()) + ")")
        p.set_defaults(fn=fn)
    a = ap.parse_args(argv)
    if a.jobs < 1:
        print(f"adept-slice: -j wants at least 1, not {a.jobs}", file=sys.stderr)
        return 2
    from adept_slice.sim.spice import set_parallel
    set_parallel(a.jobs)
    try:
        if NEEDS[a.verb] is not None:
            require(NEEDS[a.verb])
        return a.fn(a)
    except (NotInstalled, SpecError) as e:
        print(f"adept-slice: {e}", file=sys.stderr)
        return 2
    except KeyError as e:
        print(f"adept-slice: {e.args[0]}", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"adept-slice: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:          # a tool run that failed (OpenROAD, ngspice, Magic): its message names the log
        print(f"adept-slice: {str(e).splitlines()[0] if str(e) else type(e).__name__}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("adept-slice: interrupted (finished steps are cached under build/)", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
