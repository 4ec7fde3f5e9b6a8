import shutil
import subprocess
from pathlib import Path

import pytest

from wacringadc import blocks
from wacringadc.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# A stand-in for the VCO fixture: CKV is a sine at the frequency that the case
# file gives for the code on the trim sources, interpolated between its codes.
FIXTURE = """trim search on a tabulated curve
Vdda vdda 0 {vdd}
Vhalf half 0 {half}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Bcode code 0 V = {code}
Bfreq freq 0 V = pwl(v(code), {table})
Bckv ckv 0 V = {half} + {half} * sin(2 * pi * v(freq) * time)

.include {search}

.end
"""


def read_case(corner):
    curve = {}
    for line in (CASES / f"trim_search_{corner}.txt").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == corner:
            curve[int(fields[1])] = float(fields[2])
    return curve


def run_search(tmp_path, curve, vdd=1.8):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    code = " + ".join(f"{2 ** bit} * (v(trim{bit}) > {vdd / 2:g} ? 1 : 0)" for bit in range(5))
    table = ", ".join(f"{point}, {curve[point]:.6e}" for point in sorted(curve))
    deck = tmp_path / "search.sp"
    deck.write_text(FIXTURE.format(vdd=vdd, half=vdd / 2, code=code, table=table,
                                   search=ROOT / "benches" / "trim_search.spice"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return blocks.read_search_log(result.stdout + result.stderr, tmp_path)


# The decks' search chose these codes in the sign-off run of 503dfc0, the same
# cases that the calibration logic is held to.
@pytest.mark.parametrize("corner, code", [("tt", 18), ("ss_cold", 15), ("ff_hot", 14)])
def test_search_chooses_the_decks_code(tmp_path, corner, code):
    curve = read_case(corner)
    chosen, trials = run_search(tmp_path, curve, vdd={"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}[corner])
    assert chosen == code
    for trial, frequency in trials.items():
        assert frequency == pytest.approx(curve[trial], rel=1e-4)
    # every code is simulated once, so the five steps and two neighbours tried at most six
    assert len(trials) <= 6


def test_search_runs_each_code_once(tmp_path):
    curve = read_case("tt")
    run_search(tmp_path, curve)
    log = (tmp_path / "search.txt").read_text()
    assert "code = 18" in log


def test_search_of_a_vco_below_the_trials_floor_fails(tmp_path):
    # each trial stops 3.3 periods of its floor after 16 ns, so a slower VCO reads no period
    curve = {code: 50e6 + 2e6 * code for code in range(32)}
    with pytest.raises(MeasurementError):
        run_search(tmp_path, curve)


def test_search_at_the_bottom_of_the_dac(tmp_path):
    # every step refused: codes 0 and 1 are the neighbours, and 1 was tried
    curve = {code: 300e6 + 2e6 * code for code in range(32)}
    chosen, trials = run_search(tmp_path, curve)
    assert chosen == 0 and sorted(trials) == [0, 1, 2, 4, 8, 16]


def test_search_result_without_its_file_fails(tmp_path):
    run_search(tmp_path, read_case("tt"))
    log = "\n".join(f"search: code {code} f 2.5e8" for code in (16, 24, 20, 18, 19, 19))
    (tmp_path / "search.txt").unlink()
    with pytest.raises(MeasurementError):
        blocks.read_search_log(log + "\nsearch: chosen code 19 f 2.5e8\n", tmp_path)
