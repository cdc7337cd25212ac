from pathlib import Path

from grulatch.prbs import include_text, prbs7

ROOT = Path(__file__).resolve().parents[1]


def test_committed_include_equals_the_generator():
    committed = (ROOT / "benches" / "decisions_input.inc").read_text()
    assert committed == include_text(), "run: python3 -m grulatch.prbs > benches/decisions_input.inc"


def test_prbs7_has_period_127_and_both_signs():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert 40 <= sum(bits[:100]) <= 60
