import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "trim.py"
spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def sweep_text(values):
    return "\n".join(f"holdft tt trim_code={code}.0: ft_db={db}, ft_phase_deg={phase}, ft_untrimmed_db=-31.7, q1_hold_ua=60"
                     for code, (db, phase) in values.items())


def full(best_code, best_db=-41.5):
    return {code: (best_db if code == best_code else -30.0 + code * 0.1, 10.0 * code) for code in range(16)}


@pytest.mark.parametrize("best_code", [2, 13])
def test_least_feedthrough_wins_in_both_orders(best_code):
    found = trim.parse(sweep_text(full(best_code)))
    assert trim.best(found) == best_code
    assert found[best_code] == (-41.5, 10.0 * best_code)


def test_a_missing_code_fails():
    values = full(3)
    del values[7]
    with pytest.raises(trim.TrimError, match="7"):
        trim.parse(sweep_text(values))


def test_a_code_without_feedthrough_fails():
    text = sweep_text(full(3)).replace("ft_db=-30.0,", "")
    with pytest.raises(trim.TrimError, match="no feedthrough"):
        trim.parse(text)
