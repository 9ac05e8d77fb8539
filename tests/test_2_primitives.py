"""Layer 2: drawing primitives. Each device alone is DRC and LVS clean; bad parameters are refused;
a shortened gate is caught by DRC."""
import pytest

from adept_slice.layout.draw import Canvas, FrameError, mos
from adept_slice.layout.rules import layer, rules
from adept_slice.verify import faults
from adept_slice.verify.gallery import CASES, draw_device


@pytest.mark.parametrize("case", CASES, ids=lambda c: c.name)
def test_device_alone_is_drc_and_lvs_clean(case):
    d = draw_device(case)
    drc = faults.drc_of(d, f"prim_{case.name}")
    assert drc.ok, drc.counts
    cdl = faults.fault_dir(f"prim_{case.name}") / f"{case.name}.cdl"
    cdl.write_text(case.cdl())
    lvs = faults.lvs_of(d, cdl, f"prim_{case.name}")
    assert lvs.ok, lvs.detail


def test_lvs_sees_a_wrong_width():
    case = CASES[0]
    d = draw_device(case)
    tag = "prim_wrong_w"
    cdl = faults.fault_dir(tag) / "wrong.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(case.cdl().replace(f"w={case.w / 1000:g}u", f"w={(case.w + 100) / 1000:g}u"))
    assert not faults.lvs_of(d, cdl, tag).ok


def test_shortened_gate_is_caught_by_drc():
    case = CASES[0]
    d = draw_device(case)
    act = next(p for p in d.cell.polygons if (p.layer, p.datatype) == layer("Activ"))
    a_y0 = faults.bbox_nm(act)[1]
    # pull the bottom end cap of the gate finger to 20 nm short of the rule
    n = faults.trim(d, "GatPoly", lambda p: faults.bbox_nm(p)[1] == a_y0 - rules()["Gat_c"],
                    dy0=20)
    assert n == 1
    r = faults.drc_of(d, "prim_short_gate")
    assert not r.ok and "Gat.c" in r.counts


@pytest.mark.parametrize("kind,l", [("sg13_lv_nmos", 125), ("sg13_hv_pmos", 395), ("sg13_hv_nmos", 445)])
def test_gate_below_kit_minimum_is_refused(kind, l):
    with pytest.raises(FrameError, match="below the kit minimum"):
        mos(Canvas("x"), kind, 0, 0, 500, l)


def test_uncontactable_width_and_unknown_device_are_refused():
    with pytest.raises(FrameError, match="too narrow"):
        mos(Canvas("x"), "sg13_lv_nmos", 0, 0, 200, 130)
    with pytest.raises(ValueError, match="unknown device"):
        mos(Canvas("x"), "nfet", 0, 0, 500, 130)


def test_drc_run_whose_klayout_crashed_gives_no_verdict(tmp_path, monkeypatch):
    """A rule table whose KLayout died leaves its results out: such a run is made again (a bounded number of
    times) and never read as a verdict; a clean run after a crash is read; crashes every time are an error."""
    from pathlib import Path
    from adept_slice.verify import kit
    crash = ("subprocess.CalledProcessError: Command 'klayout -b -r 'deck.drc' -rd tables=\"sg13g2_maximal\"' "
             "returned non-zero exit status 11.")
    db = "<report-database><items></items></report-database>"
    outcomes = []

    def fake(cmd, cpu_s, wall_s):
        run_dir = Path(next(c for c in cmd if c.startswith("--run_dir=")).split("=", 1)[1])
        (run_dir / "t_main.lyrdb").write_text(db)
        crashed = outcomes.pop(0)
        return (1, crash) if crashed else (0, "")
    monkeypatch.setattr(kit, "_bounded_run", fake)
    gds = tmp_path / "t.gds"
    gds.write_bytes(b"x")
    outcomes[:] = [True, False]
    r = kit.run_drc(gds, "t", tmp_path / "a", use_cache=False)
    assert r.ok and not outcomes
    outcomes[:] = [True] * kit.DRC_ATTEMPTS
    with pytest.raises(RuntimeError, match="no verdict in 3 runs .*KLayout exit with status 11"):
        kit.run_drc(gds, "t", tmp_path / "b", use_cache=False)
    assert not outcomes


STAND_IN = """# a stand-in for the kit's run_drc.py / run_lvs.py that never ends (a test of the runner's bounds)
import subprocess, sys
run_dir = next(a for a in sys.argv if a.startswith("--run_dir=")).split("=", 1)[1]
open(run_dir + "/started", "a").write("x")
kind = {kind!r}
if kind == "busy":      # a KLayout busy for good, as run_drc.py starts one (through a shell)
    subprocess.check_call("klayout -b -r deck.drc", shell=True)
elif kind == "busy-lvs":
    p = subprocess.Popen("klayout -b -r deck.lvs", shell=True)
    p.wait()
    print(f"ERROR: KLayout run failed with exit code {{p.returncode}}.")
    sys.exit(1)
else:                   # a run that stops using the processor altogether
    subprocess.check_call("exec sleep 100000", shell=True)
"""


@pytest.mark.parametrize("kind", ["busy", "busy-lvs", "idle"])
def test_kit_run_that_never_ends_is_bounded_and_gives_no_verdict(tmp_path, monkeypatch, kind):
    """A stand-in kit script that never ends: busy (its KLayout stopped at the processor-time bound) or idle
    (stopped at the wall bound, the whole process group killed): no run is read as a verdict, each is made again
    up to the bound on attempts, then the check fails naming the bound."""
    import os
    import sys
    import time
    from adept_slice.verify import kit
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN.format(kind=kind))
    bin_ = tmp_path / "bin"          # a stand-in klayout, busy for good
    bin_.mkdir()
    (bin_ / "klayout").write_text(f"#!/bin/sh\nexec {sys.executable} -c 'while True: pass'\n")
    (bin_ / "klayout").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}:{os.environ['PATH']}")
    monkeypatch.setattr(kit, "TABLE_CPU_S", 1)
    monkeypatch.setattr(kit, "RUN_WALL_S", 4 if kind == "idle" else 600)
    run_dir = tmp_path / "run"
    t0 = time.time()
    with pytest.raises(RuntimeError, match=("processor time" if kind != "idle" else "still running after 4 s")):
        kit.run_kit_script([sys.executable, str(script), f"--run_dir={run_dir}"], run_dir, "DRC of t")
    assert time.time() - t0 < 120
    logs = sorted(p.name for p in tmp_path.glob("run.nov*.log"))
    assert logs == [f"run.nov{i}.log" for i in range(1, kit.DRC_ATTEMPTS + 1)]
    # nothing of the stand-in is left running
    import subprocess
    left = subprocess.run(["pgrep", "-f", str(script)], capture_output=True, text=True).stdout.split()
    assert not left, left


def test_drc_bounds_are_the_specifications():
    from adept_slice import spec
    from adept_slice.verify import kit
    assert (kit.DRC_ATTEMPTS, kit.TABLE_CPU_S, kit.RUN_WALL_S) == tuple(
        spec.value(f"kit_drc.{k}") for k in ("attempts", "table_cpu_s", "run_wall_s"))
