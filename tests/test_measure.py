import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synth
from wacringadc import measure
from wacringadc.waveform import load
from wacringadc.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = synth.cases()


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    built = {}
    for name in ("known_density", "known_density_high", "inserted_slip",
                 "stale_modulus", "equal_ratio", "truncated"):
        built[name] = synth.converter(folder / f"{name}.dat", CASES[name])
    return built


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "wacringadc.measure", *args],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def test_known_density(records):
    case = CASES["known_density"]
    result = measure.converter(records["known_density"], case["vdd"])
    assert result["cycle_slips"] == 0
    assert result["density"] == pytest.approx(case["expect_density"], abs=1e-9)
    assert result["vco_ratio"] == pytest.approx(2 + case["expect_density"], abs=0.005)
    assert result["density_error"] < 0.005
    assert result["power_mw"] == pytest.approx(case["expect_power_mw"], rel=1e-3)


def test_known_density_other_level(records):
    case = CASES["known_density_high"]
    result = measure.converter(records["known_density_high"], case["vdd"])
    assert result["density"] == pytest.approx(case["expect_density"], abs=1e-9)
    assert result["vco_ratio"] == pytest.approx(2 + case["expect_density"], abs=0.005)


def test_gain_from_centre(records):
    # 0.625 at +50 mV against a 2.5 centre: (0.125 x 100 MHz) / 50 mV
    result = measure.converter(records["known_density_high"], 1.8, vin=0.05, centre_hz=250e6)
    assert result["kv_from_centre_mhz_per_v"] == pytest.approx(250, rel=0.02)
    result = measure.converter(records["known_density"], 1.8, vin=-0.05, centre_hz=250e6)
    assert result["kv_from_centre_mhz_per_v"] == pytest.approx(250, rel=0.02)


def test_inserted_slip_is_counted(records):
    result = measure.converter(records["inserted_slip"], 1.8)
    assert result["cycle_slips"] >= 1
    assert "density" not in result


def test_inserted_slip_fails_dc_measurement(records):
    run = run_cli("adc_dc", str(records["inserted_slip"]), "--vdd", "1.8")
    assert run.returncode != 0
    assert "density_error" not in run.stdout
    assert "cycle slips" in run.stderr


def test_stale_modulus_is_counted(records):
    result = measure.converter(records["stale_modulus"], 1.8)
    assert result["cycle_slips"] >= 1


def test_equal_ratios_fail(records, tmp_path):
    case = CASES["equal_ratio"]
    search = tmp_path / "search.txt"
    search.write_text(f"code = 19\ncentre_hz = {case['centre_mhz'] * 1e6}\n")
    for vin in case["vin"]:
        run = run_cli("adc_dc", str(records["equal_ratio"]), "--vdd", "1.8",
                      "--vin", str(vin), "--search", str(search))
        assert run.returncode != 0, run.stdout
        assert "does not move the VCO" in run.stderr


def test_truncated_waveform_fails(records):
    with pytest.raises(MeasurementError, match="truncated"):
        measure.converter(records["truncated"], 1.8)
    assert run_cli("adc_dc", str(records["truncated"]), "--vdd", "1.8").returncode != 0


def test_cut_line_fails(records, tmp_path):
    text = Path(records["known_density"]).read_text()
    cut = tmp_path / "cut.dat"
    cut.write_text(text[: len(text) - 40])
    with pytest.raises(MeasurementError):
        measure.converter(cut, 1.8)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such waveform"):
        measure.converter(tmp_path / "absent.dat", 1.8)
    run = run_cli("adc_sine", str(tmp_path / "absent.dat"), "--vdd", "1.8")
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    assert run_cli("startup", str(empty), "--vdd", "1.8").returncode != 0


@pytest.mark.parametrize("name", ["startup_slow_first", "startup_fast_first"])
def test_startup(name, tmp_path):
    case = CASES[name]
    path = synth.startup(tmp_path / f"{name}.dat", case)
    run = run_cli("startup", str(path), "--vdd", "1.8")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["startup_ns"] == pytest.approx(case["expect_ns"], abs=0.05)


def test_startup_without_oscillation_gives_record_bound(tmp_path):
    time = np.arange(0, 60e-9, 10e-12)
    path = tmp_path / "dead.dat"
    synth.write(path, time, {"v(en)": synth.square(time, [5e-9], 1.8),
                             "v(ckv)": np.full_like(time, 0.9)})
    wave = load(path, ["v(en)", "v(ckv)"])
    value, settled = measure.startup_ns(wave["time"], wave["v(en)"], wave["v(ckv)"], 1.8)
    assert not settled
    # EN crosses at 5.00 ns, the record ends at 59.99 ns
    assert value == pytest.approx(54.99, abs=0.02)
    run = run_cli("startup", str(path), "--vdd", "1.8")
    assert "lower bound" in run.stderr
    assert figures(run.stdout)["startup_ns"] == pytest.approx(54.99, abs=0.02)


def test_short_record_without_start_fails(tmp_path):
    time = np.arange(0, 30e-9, 10e-12)
    path = tmp_path / "short.dat"
    synth.write(path, time, {"v(en)": synth.square(time, [5e-9], 1.8),
                             "v(ckv)": np.full_like(time, 0.9)})
    run = run_cli("startup", str(path), "--vdd", "1.8")
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_startup_without_enable_fails(tmp_path):
    time = np.arange(0, 60e-9, 10e-12)
    path = tmp_path / "no_enable.dat"
    synth.write(path, time, {"v(en)": np.zeros_like(time),
                             "v(ckv)": synth.square(time, np.arange(1e-9, 59e-9, 2e-9), 1.8)})
    assert run_cli("startup", str(path), "--vdd", "1.8").returncode != 0


def test_sndr_tone_with_noise():
    case = CASES["tone_noise"]
    assert measure.sndr_db(synth.tone_noise(case), case["sample_rate"]) == pytest.approx(
        case["expect_db"], abs=0.6)


def test_sndr_quantised_sine():
    case = CASES["quantised_sine"]
    value = measure.sndr_db(synth.quantised_sine(case), case["sample_rate"], band=case["band"])
    assert value == pytest.approx(case["expect_db"], abs=0.6)


def test_sndr_short_record_fails():
    with pytest.raises(MeasurementError):
        measure.sndr_db(np.ones(100), 100e6)
