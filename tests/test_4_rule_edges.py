"""Layer 4: every rule the generator draws with is clean at its value and caught one grid step inside."""
from adept_slice.verify.ruleedges import EDGES, generator_rules, run


def test_every_used_rule_has_an_edge_structure():
    used = generator_rules()
    assert "NW_c" in used and "Cnt_a" in used          # the tracking itself works
    assert used - {e.key for e in EDGES} == set()


def test_rule_edges():
    rows = run(progress=lambda m: None)
    bad = [r for r in rows if not (r["clean"] and r["caught"])]
    assert not bad, bad
    assert len(rows) == len(EDGES)
