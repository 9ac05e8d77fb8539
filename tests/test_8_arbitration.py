"""Matched delays: a family spanning about 100 ps to 1 ns at typ, slow on the rising edge and fast on the
return to zero, tracking the kit's FO4 inverter across the three corners."""
from adept_slice.arbitration import _delays, delay_tracking
from adept_slice.cells.delay import FAMILY
from adept_slice.char import cell_pex
from adept_slice.pex import ports


def test_family_spans_the_range_and_returns_fast():
    rises, falls = [], []
    for n in FAMILY:
        p = cell_pex(n)
        d = _delays(n, p, "typ", ports(p, n))
        rises.append(d["rise"])
        falls.append(d["fall"])
    assert rises == sorted(rises), rises
    assert rises[0] < 0.2 and rises[-1] > 0.9, rises
    for r, f in zip(rises[1:], falls[1:]):           # every stacked member: rise slow, fall fast
        assert f < 0.5 * r and f < 0.25, (r, f)


def test_delays_track_the_fo4_inverter_within_ten_percent():
    _, data = delay_tracking(jobs=2)
    assert all(s <= 0.10 for s in data["spread"].values()), data
