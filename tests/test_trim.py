import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "trim_bench", Path(__file__).resolve().parents[1] / "benches" / "trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)


def test_trim_alters_every_bit():
    lines = trim.trim_alters(18, 1.62).split("\n")
    assert lines == ["alter vtrim0 dc = 0", "alter vtrim1 dc = 1.62", "alter vtrim2 dc = 0",
                     "alter vtrim3 dc = 0", "alter vtrim4 dc = 1.62"]


@pytest.mark.parametrize("code, level", [(0, "0"), (31, "1.98")])
def test_span_trial_sets_its_code(code, level):
    text = trim.span_trials(1.98)
    trial = next(block for block in text.split("\n\n") if f"span: code {code} f" in block)
    assert [f"alter vtrim{bit} dc = {level}" in trial for bit in range(5)] == [True] * 5
    assert "reset" not in text and "alterparam" not in text


def test_span_trials_end_after_the_third_rise():
    # code 0 at 62 MHz and code 31 at 200 MHz still give three rises after 16 ns
    stops = {code: float(stop.rstrip("n")) for code, stop in trim.SPAN_STOP.items()}
    assert stops[0] >= 16 + 3 / 0.062 and stops[31] >= 16 + 3 / 0.2
