import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ronhold.generated import MarkerError, replace_between

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "read_delay.py"
spec = importlib.util.spec_from_file_location("read_delay", SCRIPT)
read_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_delay)


def test_replace_between_keeps_the_rest(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("head\n.. begins\nold\nrows\n.. ends\ntail\n")
    replace_between(page, ".. begins", ".. ends", "\nnew\n")
    assert page.read_text() == "head\n.. begins\n\nnew\n\n.. ends\ntail\n"


def test_replace_between_needs_both_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("head\n.. begins\nold\n")
    with pytest.raises(MarkerError, match="lacks the markers"):
        replace_between(page, ".. begins", ".. ends", "new")


def sweeps(gaps):
    flat = np.full(len(read_delay.DELAYS_PS), 50.0)
    return {corner: (flat, gap) for corner, gap in zip(read_delay.CORNERS, gaps)}


@pytest.mark.parametrize("gaps, expected", [((58.4, 61.3, 62.0, 57.6), 47.5),
                                             ((57.6, 61.3, 52.4, 58.4), 40.0)])
def test_read_delay_is_the_latest_before_the_earliest_track_edge(gaps, expected):
    delay, latest = read_delay.choose(sweeps(gaps))
    assert delay == expected
    assert latest == pytest.approx(min(gaps) - read_delay.GUARD_PS)


def test_read_delay_fails_when_no_delay_fits():
    with pytest.raises(read_delay.DelayError, match="no delay of the sweep"):
        read_delay.choose(sweeps((20.0, 61.3, 62.0, 57.6)))
