"""Each generated report keeps its figures machine-readable beside it: reports/<name>.json next to
reports/<name>.md, written by the same run. The unmet list (reports/unmet.py) reads them against the
specification's targets, so no figure is copied by hand. Shared by every stage, like `paths`."""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from adept_slice.paths import REPORTS


def flat(d: dict, prefix: str = "") -> dict:
    """Nested dicts as one level of dotted keys."""
    out = {}
    for k, v in d.items():
        key = f"{prefix}{k}"
        if isinstance(v, dict):
            out.update(flat(v, key + "."))
        else:
            out[key] = v
    return out


def _clean(v):
    if isinstance(v, float) and not math.isfinite(v):
        return None
    if isinstance(v, (list, tuple)):
        return [_clean(x) for x in v]
    return v


def save(md: Path, figures: dict, command: str) -> Path:
    """reports/<name>.json beside reports/<name>.md: the command that made them, the date, the figures."""
    out = Path(md).with_suffix(".json")
    data = {"command": command, "date": time.strftime("%Y-%m-%d"),
            "figures": {k: _clean(v) for k, v in sorted(flat(figures).items())}}
    tmp = out.with_name(f".{out.name}.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    tmp.replace(out)
    return out


def load(name: str, reports: Path = REPORTS) -> dict | None:
    """The figures of reports/<name>.json, or None when that report has not written any."""
    f = Path(reports) / f"{name}.json"
    if not f.is_file():
        return None
    return json.loads(f.read_text()).get("figures", {})


def command(name: str, reports: Path = REPORTS) -> str | None:
    f = Path(reports) / f"{name}.json"
    return json.loads(f.read_text()).get("command") if f.is_file() else None
