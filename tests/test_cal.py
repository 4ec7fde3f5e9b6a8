import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tb" / "cal_bench.py"
CASES = ROOT / "tests" / "cases"


def run_bench(*arguments):
    return subprocess.run([sys.executable, str(RUNNER), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def straight_curves():
    return [f"{corner} {code} {2.0e8 + 4.0e6 * code:.6e}"
            for corner in ("tt", "ss_cold", "ff_hot") for code in range(32)]


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE)}


# The decks' own search chose these codes in the sign-off run of 503dfc0.
@pytest.mark.parametrize("corner, code", [("tt", 18), ("ss_cold", 15), ("ff_hot", 14)])
def test_logic_chooses_the_decks_code(corner, code):
    case = CASES / f"trim_search_{corner}.txt"
    result = run_bench("--case", case)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}, result.stdout

    chosen = re.findall(rf"^# trim_search_{corner}: code (\d+) chosen", result.stdout, re.MULTILINE)
    assert chosen and all(int(value) == code for value in chosen), result.stdout


def test_missing_curve_file_fails(tmp_path):
    result = run_bench("--curves", tmp_path / "curves.txt")
    assert result.returncode != 0
    assert "failures" not in result.stdout


@pytest.mark.parametrize("garble", [
    lambda rows: rows[:40] + rows[41:],
    lambda rows: rows[:40] + [rows[40].replace("e", "x")] + rows[41:],
    lambda rows: rows[:40] + [rows[40] + " 1"] + rows[41:],
    lambda rows: rows + [rows[-1]],
    lambda rows: rows + ["tt 40 2.5e8"],
    lambda rows: [row.replace("ff_hot", "ff") for row in rows],
], ids=["missing_code", "not_a_number", "extra_field", "repeated_code", "code_out_of_range",
        "unknown_corner"])
def test_garbled_curve_file_fails(tmp_path, garble):
    rows = straight_curves()
    path = tmp_path / "curves.txt"
    path.write_text("# test curves\ncorner code f_hz\n" + "\n".join(garble(rows)) + "\n")
    result = run_bench("--curves", path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_iverilog_fails(tmp_path):
    rows = straight_curves()
    curves = tmp_path / "curves.txt"
    curves.write_text("corner code f_hz\n" + "\n".join(rows) + "\n")

    # a PATH that holds only this Python
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "python3").symlink_to(sys.executable)
    result = subprocess.run([str(bin_dir / "python3"), str(RUNNER), "--curves", str(curves)],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": str(bin_dir)})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures" not in result.stdout
