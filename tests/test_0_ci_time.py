"""reports/ci_time.md: a CI run's wall time by core count against the specification's budget."""
import json

import pytest

from adept_slice import spec
from adept_slice.reports import ci_time


def test_a_run_is_recorded_beside_the_others(tmp_path):
    out = tmp_path / "ci_time.md"
    ci_time.record(29, 8, "1084 passed in 1774.56s", out=out)
    ci_time.record(130, 2, "1084 passed in 7700s", out=out)
    ci_time.record(37, 6, "", out=out)
    ci_time.record(31, 8, "1084 passed in 1800s", out=out)           # a later run on 8 cores replaces the first
    got = ci_time.runs(tmp_path)
    assert sorted(got) == [2, 6, 8]
    assert got[8]["minutes"] == 31 and got[2]["minutes"] == 130
    assert got[8]["budget_ratio"] == pytest.approx(31 / spec.value("ci.minutes_8_cores"))
    assert got[2]["budget_ratio"] == pytest.approx(130 / spec.value("ci.minutes_2_cores"))
    assert got[6]["budget_ratio"] is None                              # the specification names no budget there
    text = out.read_text()
    assert "| 2 | 130 | 120 min | **no** |" in text and "| 8 | 31 | 60 min | yes |" in text


@pytest.mark.parametrize("cores, budget_key", [(8, "ci.minutes_8_cores"), (2, "ci.minutes_2_cores")])
def test_the_budget_just_inside_and_just_past(tmp_path, cores, budget_key):
    """The target reads the ratio to the specification's budget: at the budget it is met, a minute past it not."""
    b = spec.value(budget_key)
    t = next(t for t in spec.targets() if t.id == "ci.wall")
    fig = f"runs.{cores}.budget_ratio"
    assert fig in t.figures
    for minutes, ok in ((b, True), (b + 1, False)):
        ci_time.record(minutes, cores, out=tmp_path / "ci_time.md")
        got = json.loads((tmp_path / "ci_time.json").read_text())["figures"]
        assert dict((f, k) for f, _, k in t.verdict(got))[fig] is ok


def test_bad_input_and_a_garbled_report_are_refused(tmp_path):
    with pytest.raises(ValueError, match="at least 0"):
        ci_time.record(-1, 8, out=tmp_path / "ci_time.md")
    (tmp_path / "ci_time.json").write_text(json.dumps({"figures": {"runs.eight.minutes": 3}}))
    with pytest.raises(ValueError, match="unexpected figure"):
        ci_time.record(3, 8, out=tmp_path / "ci_time.md")
