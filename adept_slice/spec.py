"""The project's specification (spec/targets.toml): corners and their RC rules, the block's timing constraints,
the Liberty grid and limits, tolerances, loop counts, the targets the reports are held to and the items the
specification names. Shared by every stage, like `paths`: the one place a value is read from.

`load()` reads and checks the file once; tests pass a changed copy as `data` where a function takes it."""
from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from adept_slice.paths import ROOT

SPEC = Path(os.environ.get("ADEPT_SLICE_SPEC") or ROOT / "spec" / "targets.toml")   # another file for a trial run


class SpecError(ValueError):
    """The specification is missing a value or holds a wrong one (reported in one line)."""


@lru_cache(maxsize=None)
def _read(path: Path) -> dict:
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise SpecError(f"the specification {path} is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None
    check(data)
    return data


def load(path: Path | None = None) -> dict:
    return _read(Path(path or SPEC))


def value(key: str, data: dict | None = None):
    """A value by its dotted key, e.g. value("block.sdc.derate_late")."""
    d = data if data is not None else load()
    for part in key.split("."):
        if not isinstance(d, dict) or part not in d:
            raise SpecError(f"the specification has no {key!r}")
        d = d[part]
    return d


@dataclass(frozen=True)
class Corner:
    name: str       # the Liberty corner name (typ_1p20V_25C), or the device corner's key
    lib: str        # MOS model section: mos_tt / mos_ss / mos_ff
    vdd: float
    temp: float
    family: float = 1.2     # nominal supply of the kit's corner family (1.2 V or 1.5 V)
    rc: str = ""            # the RC rules file its STA pairs with ('' for a device-only corner)


def kit_corners(data: dict | None = None) -> dict[str, Corner]:
    """The kit's six Liberty corners: key -> Corner, in the specification's order."""
    d = data if data is not None else load()
    return {k: Corner(c["name"], c["device"], float(c["vdd"]), float(c["temp"]), float(c["family"]), c["rc"])
            for k, c in d["corners"].items()}


def device_corners(data: dict | None = None) -> dict[str, Corner]:
    d = data if data is not None else load()
    return {k: Corner(k, c["device"], float(c["vdd"]), float(c["temp"])) for k, c in d["device_corners"].items()}


def corner(key: str, data: dict | None = None) -> Corner:
    cs = kit_corners(data)
    if key not in cs:
        raise SpecError(f"unknown corner {key!r} (the specification's: {', '.join(cs)})")
    return cs[key]


@dataclass(frozen=True)
class Target:
    id: str
    what: str
    report: str
    figures: tuple[str, ...]
    max: tuple[float | None, ...]       # one bound per figure (None: no upper bound)
    min: tuple[float | None, ...]
    says: str
    why: str
    scale: float = 1.0
    unit: str = ""

    def verdict(self, got: dict) -> list[tuple[str, float | None, bool]]:
        """(figure, value, within its bounds) for each figure; a figure not measured is not within."""
        out = []
        for f, hi, lo in zip(self.figures, self.max, self.min):
            x = got.get(f)
            ok = isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) \
                and (hi is None or x <= hi) and (lo is None or x >= lo)
            out.append((f, x if isinstance(x, (int, float)) and not isinstance(x, bool) else None, ok))
        return out


def _bounds(t: dict, key: str, n: int) -> tuple:
    v = t.get(key)
    if v is None:
        return (None,) * n
    if isinstance(v, list):
        if len(v) != n:
            raise SpecError(f"target {t.get('id')}: {key} has {len(v)} values for {n} figures")
        return tuple(float(x) for x in v)
    return (float(v),) * n


def targets(data: dict | None = None) -> list[Target]:
    d = data if data is not None else load()
    out = []
    for t in d.get("target", []):
        n = len(t["figures"])
        out.append(Target(t["id"], t["what"], t["report"], tuple(t["figures"]), _bounds(t, "max", n),
                          _bounds(t, "min", n), t.get("says", ""), t.get("why", ""), float(t.get("scale", 1.0)),
                          t.get("unit", "")))
    return out


@dataclass(frozen=True)
class Item:
    kind: str       # cell | case | liberty | figure | check
    name: str
    what: str
    report: str = ""
    entry: str = ""
    test: str = ""  # a check: the test that makes it (tests/FILE.py::test_name), built when that test exists


ITEM_KINDS = ("cell", "case", "liberty", "figure", "check")


def items(data: dict | None = None) -> list[Item]:
    d = data if data is not None else load()
    return [Item(i["kind"], i["name"], i["what"], i.get("report", ""), i.get("entry", ""), i.get("test", ""))
            for i in d.get("item", [])]


REQUIRED = ("kit.vdd", "rc.dir", "rc.model", "reference_load.cell", "reference_load.pin", "reference_load.count",
            "reference_load.corner", "block.sdc.input_ramp_ns", "block.sdc.derate_early", "block.sdc.derate_late",
            "block.sdc.derate_step", "block.sdc.latency_max_ns", "block.sdc.bundling", "block.sdc.bundling_margin_ns",
            "liberty.slews_ns", "liberty.loads_x1_pf", "liberty.max_transition_ns", "liberty.max_capacitance_x1_pf",
            "liberty.max_capacitance_digits",
            "tolerance.liberty_resim", "tolerance.equivalence_delay", "tolerance.rerun",
            "tolerance.matched_delay_tracking", "loop.penalties",
            "loop.max_rounds", "loop.width", "ci.minutes_8_cores", "ci.minutes_2_cores")
CORNER_KEYS = ("name", "process", "vdd", "temp", "device", "family", "rc")


def check(d: dict) -> None:
    """Every value the code reads is there and of its kind; each corner pairs with an RC file the [rc] table
    describes; each target's bounds match its figures; ids unique; item kinds known."""
    for k in REQUIRED:
        value(k, d)
    if not d.get("corners"):
        raise SpecError("the specification names no corners")
    files = d["rc"].get("files", {})
    for key, c in d["corners"].items():
        miss = [k for k in CORNER_KEYS if k not in c]
        if miss:
            raise SpecError(f"corner {key}: no {', '.join(miss)}")
        if c["rc"] not in files:
            raise SpecError(f"corner {key}: RC rules {c['rc']!r} are not in [rc.files]")
    if d["block"]["sdc"]["bundling"] not in ("set_max_delay", "set_data_check"):
        raise SpecError(f"block.sdc.bundling: {d['block']['sdc']['bundling']!r} (set_max_delay or set_data_check)")
    ids = [t.get("id") for t in d.get("target", [])]
    if len(ids) != len(set(ids)):
        raise SpecError(f"target ids repeat: {sorted({i for i in ids if ids.count(i) > 1})}")
    for t in d.get("target", []):
        for k in ("id", "what", "report", "figures"):
            if k not in t:
                raise SpecError(f"target {t.get('id', '?')}: no {k}")
        if "max" not in t and "min" not in t:
            raise SpecError(f"target {t['id']}: neither max nor min")
        _bounds(t, "max", len(t["figures"]))
        _bounds(t, "min", len(t["figures"]))
    for i in d.get("item", []):
        if i.get("kind") not in ITEM_KINDS or "name" not in i or "what" not in i:
            raise SpecError(f"item {i}: kind one of {', '.join(ITEM_KINDS)}, a name and a what")
        if i["kind"] == "check" and not re.fullmatch(r"tests/[\w/]+\.py::test_\w+", i.get("test", "")):
            raise SpecError(f"item {i['name']}: a check names the test that makes it, tests/FILE.py::test_name")
        if i["kind"] == "figure" and not i.get("report"):
            raise SpecError(f"item {i['name']}: a figure item names its report")
        if i["kind"] == "liberty" and not i.get("entry"):
            raise SpecError(f"item {i['name']}: a liberty item names its entry")


def drive(cell: str) -> int:
    """The drive a cell's name states: N for <name>_xN, else 1."""
    head, sep, tail = cell.rpartition("_x")
    return int(tail) if sep and head and tail.isdigit() else 1


def target(target_id: str, data: dict | None = None) -> Target:
    for t in targets(data):
        if t.id == target_id:
            return t
    raise SpecError(f"the specification has no target {target_id!r}")
