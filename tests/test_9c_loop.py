"""The sizing loop on a small budget: the Mutoh estimate from the measured ungated block, one measured round at
the committed winner of the specification's larger penalty, and that winner with half its slices, which must
miss the penalty (the loop's check has teeth). The winner is read from the figures the loop keeps beside its
report (reports/loop_fifo4_pNN.json)."""
import pytest

from adept_slice import figures
from adept_slice.block.loop import DV, PENALTIES, halved, report_path, run_loop, write_report
from adept_slice.block.run import Variant, run_variant
from adept_slice.sim.spice import LIB_CORNERS

PENALTY = max(PENALTIES)


def committed_winner(flavour: str) -> int:
    name = report_path("fifo4", PENALTY).stem
    got = figures.load(name)
    assert got and got.get(f"winner.{flavour}.n"), f"no {flavour} winner in reports/{name}.json"
    return int(got[f"winner.{flavour}.n"])


@pytest.fixture(scope="module")
def one_round(tmp_path_factory):
    v = LIB_CORNERS["typ"].vdd
    base = run_variant(Variant("fifo4", "ungated"), jobs=2, benches=("active",))
    droop = run_variant(Variant("fifo4", "ungated"), jobs=2, benches=("active",), vdd=v - DV)
    n = committed_winner("lv")
    lr = run_loop("fifo4", PENALTY, "lv", base, droop, jobs=2, max_rounds=1, start=n, width=1)
    out = write_report("fifo4", PENALTY, [lr], base, None, "test", 0.0,
                       out=tmp_path_factory.mktemp("loop") / "loop.md")
    return base, droop, lr, out


def test_loop_estimates_the_first_size_from_the_measured_block(one_round):
    base, droop, lr, _ = one_round
    e = lr.estimate
    # the block is slower at the lowered supply, and the estimate follows from its own figures
    assert droop.figures["active.cycle"] > base.figures["active.cycle"]
    assert e["sensitivity_per_V"] > 0 and e["i_peak"] >= e["i_avg"] > 0 and e["ron_slice"] > 0
    assert lr.n0 >= 1 and abs(e["r_max"] - e["dv_max"] / e["i_peak"]) < 1e-9 * e["r_max"]


def test_loop_round_measures_and_reports(one_round):
    _, _, lr, out = one_round
    assert len(lr.rounds) == 1 and lr.stop.startswith("round limit")
    r = lr.rounds[0]
    assert r.result.drc_ok and r.result.lvs_ok and r.penalty is not None and r.energy > 0
    text = out.read_text()
    assert f"| 1 | {r.n} |" in text and "Winner" in text


def test_committed_winner_meets_and_half_of_it_misses(one_round):
    base, _, lr, _ = one_round
    assert lr.winner is not None and lr.winner.meets, (lr.rounds[0].penalty, lr.stop)
    h = halved("fifo4", lr, base, jobs=2)
    assert h is not None and h.n == lr.winner.n // 2
    # it misses: a penalty over the target, or no cycle at all within the bench's window (a block that does
    # not deliver its handshakes, or reads back wrong data)
    assert not h.meets and (h.penalty is None or h.penalty > PENALTY), (h.penalty, h.result.reads_ok)
    if h.penalty is None:
        assert h.result.figures.get("active.cycle") is None or not h.result.reads_ok.get("active")
