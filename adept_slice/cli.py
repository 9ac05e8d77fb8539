"""adept-slice: build, check and report power-gated asynchronous control slices for IHP SG13G2."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells

ROOT = Path(__file__).resolve().parents[1]


def progress(msg: str) -> None:
    print(f"[adept-slice {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


def parallel(fn, names: list[str], what: str, jobs: int):
    """Run fn over names on `jobs` workers (the checks are subprocess-bound), reporting each end."""
    out = {}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {n: ex.submit(fn, n) for n in names}
        for i, n in enumerate(names, 1):
            out[n] = futs[n].result()
            r = out[n]
            status = "" if not hasattr(r, "ok") else ("ok" if r.ok else "FAIL")
            progress(f"{what} {n}: {status} {getattr(r, 'detail', '')} ({i}/{len(names)}, {time.time() - t0:.0f} s)")
    return out


def cmd_list(a):
    for n in cells.all_cells():
        s = cells.get(n)
        d = s.build()
        print(f"{n:10s} {d.sites:2d} sites  {s.klass:14s} {s.function}")
    return 0


def cmd_build(a):
    from .build import build
    for n in cells.resolve(a.cells):
        d, gds = build(n)
        print(f"{n}: {gds.relative_to(ROOT)} ({d.width / 1000:.2f} x {d.height / 1000:.2f} µm)")
    return 0


def _check(kind):
    def run(a):
        from . import checks
        res = parallel(getattr(checks, kind), cells.resolve(a.cells), kind.upper(), a.jobs)
        for n, r in res.items():
            print(f"{n}: {kind.upper()} {'PASS' if r.ok else 'FAIL'} {r.detail}")
        return 0 if all(r.ok for r in res.values()) else 1
    return run


def cmd_rule_edges(a):
    from .ruleedges import run_rule_edges
    return 0 if run_rule_edges(ROOT / "reports" / "rule_edges.md", progress) else 1


def cmd_pex(a):
    from .build import build, cell_dir
    from .pex import extract
    for n in cells.resolve(a.cells):
        d, gds = build(n)
        out = extract(gds, n, cell_dir(n) / "pex", mode=a.mode)
        print(f"{n}: {out.relative_to(ROOT)}")
    return 0


def cmd_switch_report(a):
    from .switchreport import report
    report(ROOT / "reports" / "switch.md", progress, jobs=a.jobs)
    return 0


def cmd_char(a):
    from .char import characterise
    from .liberty import write
    corners = [a.corner] if a.corner else ["typ", "slow", "fast"]
    names = cells.resolve(a.cells)
    t0 = time.time()
    for c in corners:
        for n in names:
            if cells.get(n).logic is not None:
                characterise(n, c, jobs=a.jobs, progress=progress)
        write(c, jobs=a.jobs, progress=progress)
    progress(f"characterisation of {len(corners)} corner(s) in {time.time() - t0:.0f} s")
    return 0


def cmd_views(a):
    from .datasheet import write_datasheet
    from .signoff import write_library_lef
    from .verilog import write as write_verilog
    write_library_lef()
    v = write_verilog(a.jobs)
    progress(f"wrote {v.relative_to(ROOT)}")
    for n in cells.resolve(a.cells):
        progress(f"datasheet {write_datasheet(n, a.jobs).relative_to(ROOT)}")
    return 0


def cmd_equiv(a):
    from .equiv import equiv
    names = [n for n in cells.resolve(a.cells) if cells.get(n).logic is not None]
    bad = 0
    for n in names:
        r = equiv(n)
        print(f"{n}: EQUIV {'PASS' if r.ok else 'FAIL'} {r.detail}")
        bad += not r.ok
    return 1 if bad else 0


def cmd_kit_compare(a):
    from .kitcompare import report
    report(ROOT / "reports" / "kit_compare.md", progress)
    return 0


def cmd_topology(a):
    from .topology import report
    _, best = report(ROOT / "reports" / "c_topology.md", progress)
    return 0 if best == "conventional" else 1


def cmd_signoff(a):
    from .signoff import signoff
    t0 = time.time()
    ok = signoff(cells.resolve(a.cells), a.jobs, progress)
    progress(f"signoff {'PASS' if ok else 'FAIL'} in {time.time() - t0:.0f} s")
    return 0 if ok else 1


def main(argv=None) -> int:
    import os
    ap = argparse.ArgumentParser(prog="adept-slice", description=__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2, help="parallel cells")
    sub = ap.add_subparsers(dest="verb", required=True)
    sub.add_parser("list", help="list the cells").set_defaults(fn=cmd_list)
    for verb, fn, hlp in (("build", cmd_build, "draw GDS into build/"),
                          ("drc", _check("drc"), "kit DRC (all tables but density)"),
                          ("lvs", _check("lvs"), "kit LVS against the hand-written CDL"),
                          ("abut", _check("abut"), "DRC of the cell among kit cells"),
                          ("signoff", cmd_signoff, "every check; writes reports/signoff.md")):
        p = sub.add_parser(verb, help=hlp)
        p.add_argument("cells", nargs="*", default=["all"], metavar="CELL", help="cell names or 'all'")
        p.set_defaults(fn=fn)
    p = sub.add_parser("pex", help="Magic extraction into build/CELL/pex/")
    p.add_argument("cells", nargs="*", default=["all"], metavar="CELL")
    p.add_argument("--mode", choices=("rc", "cc"), default="rc")
    p.set_defaults(fn=cmd_pex)
    sub.add_parser("switch-report", help="extracted header simulations; writes reports/switch.md").set_defaults(
        fn=cmd_switch_report)
    p = sub.add_parser("char", help="characterise on extracted netlists; writes lib/adept_slice_*.lib")
    p.add_argument("cells", nargs="*", default=["all"], metavar="CELL")
    p.add_argument("--corner", choices=("typ", "slow", "fast"))
    p.set_defaults(fn=cmd_char)
    p = sub.add_parser("views", help="LEF, Verilog model, datasheets")
    p.add_argument("cells", nargs="*", default=["all"], metavar="CELL")
    p.set_defaults(fn=cmd_views)
    p = sub.add_parser("equiv", help="extracted ngspice run against the Verilog model")
    p.add_argument("cells", nargs="*", default=["all"], metavar="CELL")
    p.set_defaults(fn=cmd_equiv)
    sub.add_parser("kit-compare", help="our cells against kit-cell equivalents; reports/kit_compare.md").set_defaults(
        fn=cmd_kit_compare)
    sub.add_parser("topology", help="C-element topology by measurement; reports/c_topology.md").set_defaults(
        fn=cmd_topology)
    sub.add_parser("rule-edges", help="rule-edge DRC test; writes reports/rule_edges.md").set_defaults(fn=cmd_rule_edges)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except KeyError as e:
        print(f"adept-slice: {e.args[0]}", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"adept-slice: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
