"""Running the kit's own tools: run_drc.py and run_lvs.py (with /opt/eda/bin/python), results parsed."""
from __future__ import annotations

import fcntl
import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

from adept_slice import spec
from adept_slice.layout.build import digest
from adept_slice.layout.rules import STDCELL, kit_path, pdk_root
from adept_slice.needs import kit_python

KIT_PYTHON = kit_python()
SCHEMA = 2   # bump when the cached result format changes
DRC_SCRIPT = ("libs.tech", "klayout", "tech", "drc", "run_drc.py")
LVS_SCRIPT = ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["PDK"] = "ihp-sg13g2"
    return env


@dataclass
class DrcItem:
    rule: str
    x: float
    y: float
    cell: str = ""     # the cell the marker is reported in (coordinates are in that cell)


@dataclass
class DrcResult:
    ok: bool
    counts: dict[str, int]
    items: list[DrcItem] = field(default_factory=list)
    run_dir: str = ""

    @property
    def rules(self) -> list[str]:
        return sorted(self.counts)


def parse_lyrdb(path: Path) -> tuple[dict[str, int], list[DrcItem]]:
    root = ET.parse(path).getroot()
    counts: dict[str, int] = {}
    items = []
    for it in root.iter("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        x = y = float("nan")
        vals = it.find("values")
        if vals is not None:
            nums = re.findall(r"-?\d+(?:\.\d+)?", " ".join(v.text or "" for v in vals.iter("value")))
            if len(nums) >= 2:
                xs, ys = [float(n) for n in nums[0::2]], [float(n) for n in nums[1::2]]
                x, y = sum(xs) / len(xs), sum(ys) / len(ys)
        items.append(DrcItem(cat, x, y, (it.findtext("cell") or "").strip()))
    return counts, items


class RunLock:
    """One run at a time per run directory (parallel tests and threads share build/)."""

    def __init__(self, run_dir: Path):
        run_dir.parent.mkdir(parents=True, exist_ok=True)
        self.path = run_dir.parent / f".{run_dir.name}.lock"

    def __enter__(self):
        self.f = open(self.path, "w")
        fcntl.flock(self.f, fcntl.LOCK_EX)

    def __exit__(self, *exc):
        fcntl.flock(self.f, fcntl.LOCK_UN)
        self.f.close()


def kept(work: Path, key: str, make) -> dict:
    """What `make()` returns (a JSON-able table of figures), kept in work/figures.json under `key`: made once per
    key, one maker at a time (RunLock: parallel test workers wait for it); a file of another key is made again."""
    work = Path(work)
    with RunLock(work):
        f = work / "figures.json"
        if f.is_file():
            got = json.loads(f.read_text())
            if got.get("key") == key:
                return got["figures"]
        out = make()
        work.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps({"key": key, "figures": out}, indent=1))
        return out


def _cached(run_dir: Path, key: str):
    f = run_dir / "result.json"
    if f.is_file():
        data = json.loads(f.read_text())
        if data.get("key") == key:
            return data
    return None


DRC_ATTEMPTS = spec.value("kit_drc.attempts")
TABLE_CPU_S = spec.value("kit_drc.table_cpu_s")     # processor seconds a rule table's KLayout may use
RUN_WALL_S = spec.value("kit_drc.run_wall_s")       # a run that stops using the processor altogether
# the kit's run_drc.py runs one KLayout per rule table and reports a failed one as the command's exit status
KLAYOUT_CRASH = re.compile(r"Command 'klayout .*?' returned non-zero exit status (-?\d+)", re.S)
# run_lvs.py logs its KLayout's failure; only one stopped at its processor-time bound is taken as no verdict here
# (any other failure leaves no match message, which is a failing LVS)
LVS_BOUND = re.compile(r"KLayout run failed with exit code (-24|152)\b")
# a process past its RLIMIT_CPU soft limit gets SIGXCPU: -24 from Python, 128 + 24 from the shell in between
CPU_BOUND_STATUS = {"-24", "152"}


def _drc_command(gds: Path, top: str, run_dir: Path, args: tuple) -> list[str]:
    return [KIT_PYTHON, str(kit_path(*DRC_SCRIPT)), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
            "--no_density", *args]


def _bounded_run(cmd: list[str], cpu_s: int, wall_s: float) -> tuple[int | None, str]:
    """(exit status, output) of cmd in a process group of its own in which every process may use cpu_s seconds
    of processor time (RLIMIT_CPU, inherited by each KLayout the script starts); None as the status when the
    group was still running after wall_s seconds (then the whole group is killed: no KLayout is left behind)."""
    import resource
    import signal

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_s, cpu_s + 5))
    p = subprocess.Popen(cmd, env=kit_env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         start_new_session=True, preexec_fn=limit)
    try:
        out, _ = p.communicate(timeout=wall_s)
        return p.returncode, out
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        out, _ = p.communicate()
        return None, out
    finally:
        try:                       # a KLayout still running after its script ended (none expected) goes too
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _no_verdict(code: int | None, log: str) -> str | None:
    """Why a run of a kit script gave no verdict, or None when it gave one."""
    crash = KLAYOUT_CRASH.search(log) or LVS_BOUND.search(log)
    if code is None:
        return f"was still running after {RUN_WALL_S:g} s"
    if crash and crash.group(1) in CPU_BOUND_STATUS:
        return f"had a KLayout pass its bound of {TABLE_CPU_S:g} s of processor time"
    if crash:
        return f"had a KLayout exit with status {crash.group(1)}"
    return None


def run_kit_script(cmd: list[str], run_dir: Path, what: str) -> tuple[int, str]:
    """Runs cmd (a kit script writing into run_dir) until a run gives a verdict, at most DRC_ATTEMPTS times; a run
    without one (a KLayout died, seen as signal 11 in a deep-mode worker thread in about one run in four of a large
    abutment layout, or ran on past its bound, seen as a deep-mode table busy for over an hour where the same
    layout takes minutes) is never read: its log is kept beside run_dir and the run is made again. Raises
    RuntimeError naming the reason after DRC_ATTEMPTS runs without a verdict."""
    for attempt in range(1, DRC_ATTEMPTS + 1):
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        code, log = _bounded_run(cmd, TABLE_CPU_S, RUN_WALL_S)
        for f in sorted(run_dir.glob("*.log")):
            log += f.read_text(errors="replace")
        (run_dir / "run.log").write_text(log)
        why = _no_verdict(code, log)
        if why is None:
            return code, log
        (run_dir.parent / f"{run_dir.name}.nov{attempt}.log").write_text(log)
    raise RuntimeError(f"{what}: no verdict in {DRC_ATTEMPTS} runs (the last {why}); see "
                       f"{run_dir.parent}/{run_dir.name}.nov*.log")


def run_drc(gds: Path, top: str, run_dir: Path, use_cache: bool = True, args: tuple = ()) -> DrcResult:
    """Kit DRC: every table except density (a die-level rule, run on the filled block), extra rules on.
    args: further run_drc.py options that change nothing checked (--mp=N on a block)."""
    with RunLock(Path(run_dir)):
        return _run_drc(Path(gds), top, Path(run_dir), use_cache, tuple(args))


def _run_drc(gds: Path, top: str, run_dir: Path, use_cache: bool, args: tuple = ()) -> DrcResult:
    key = digest(gds, extra=f"drc{SCHEMA}|{top}|{kit_path(*DRC_SCRIPT).stat().st_mtime}|{args}")
    if use_cache and (c := _cached(run_dir, key)):
        return DrcResult(c["ok"], c["counts"], [DrcItem(**i) for i in c["items"]], str(run_dir))
    code, log = run_kit_script(_drc_command(gds, top, run_dir, args), run_dir, f"DRC of {top}")
    dbs = list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no results database for {top} (exit {code}); see {run_dir}/run.log")
    counts, items = {}, []
    for db in dbs:
        c, i = parse_lyrdb(db)
        for k, v in c.items():
            counts[k] = counts.get(k, 0) + v
        items += i
    ok = not counts
    if ok != (code == 0):
        raise RuntimeError(f"DRC of {top}: exit code {code} disagrees with {sum(counts.values())} items")
    res = DrcResult(ok, counts, items, str(run_dir))
    (run_dir / "result.json").write_text(json.dumps({"key": key, "ok": ok, "counts": counts,
                                                     "items": [asdict(i) for i in items]}))
    return res


@dataclass
class LvsResult:
    ok: bool
    match: bool
    port_mismatch: int
    detail: str
    run_dir: str = ""


MATCH_TEXT = "Congratulations! Netlists match."


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, use_cache: bool = True, args: tuple = ()) -> LvsResult:
    """Kit LVS. Pass only on the log's match message and no port mismatch in the lvsdb (the exit code says nothing).
    args: further run_lvs.py options (--run_mode=deep on a block)."""
    with RunLock(Path(run_dir)):
        return _run_lvs(Path(gds), Path(cdl), top, Path(run_dir), use_cache, tuple(args))


def _run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, use_cache: bool, args: tuple = ()) -> LvsResult:
    key = digest(gds, cdl, extra=f"lvs{SCHEMA}|{top}|{kit_path(*LVS_SCRIPT).stat().st_mtime}|{args}")
    if use_cache and (c := _cached(run_dir, key)):
        return LvsResult(c["ok"], c["match"], c["port_mismatch"], c["detail"], str(run_dir))
    cmd = [KIT_PYTHON, str(kit_path(*LVS_SCRIPT)), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={top}", *args]
    _, log = run_kit_script(cmd, run_dir, f"LVS of {top}")
    match = MATCH_TEXT in log
    ports = 0
    for db in run_dir.glob("*.lvsdb"):
        ports += len(re.findall(r"Port mismatch", db.read_text(errors="replace"), re.I))
    errors = list(dict.fromkeys(re.sub(r".*?ERROR\s*:\s*", "", l).strip() for l in log.splitlines()
                                if "ERROR" in l))[:3]
    detail = "match" if match and not ports else ("; ".join(errors) or "no match message in the log")
    if ports:
        detail += f"; {ports} port mismatch(es)"
    res = LvsResult(match and ports == 0, match, ports, detail, str(run_dir))
    (run_dir / "result.json").write_text(json.dumps({"key": key, **{k: v for k, v in asdict(res).items()
                                                                     if k != "run_dir"}}))
    return res


@lru_cache(maxsize=None)
def kit_sizes() -> dict[str, tuple[float, float]]:
    text = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m.group(2))
        if size:
            out[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    return out


@lru_cache(maxsize=None)
def kit_core_cells() -> tuple[str, ...]:
    """The kit's CORE macros (CLASS CORE, CORE SPACER, CORE ANTENNACELL) from the kit LEF, in LEF order."""
    text = kit_path(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()
    return tuple(m.group(1) for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M)
                 if re.search(r"^\s*CLASS\s+CORE\b", m.group(2), re.M))
