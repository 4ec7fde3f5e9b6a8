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

# synthetic edges fall on the record's 25 ps grid
LAG_TOLERANCE_NS = 0.03


def near(value_ns):
    return pytest.approx(value_ns, abs=LAG_TOLERANCE_NS)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    built = {}
    for name in ("known_density", "known_density_high", "inserted_slip",
                 "stale_modulus", "equal_ratio", "truncated", "known_lag",
                 "spread_lags_low_first", "spread_lags_high_first", "early_slip"):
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


def test_known_lag_margins(records):
    case = CASES["known_lag"]
    result = measure.converter(records["known_lag"], case["vdd"])
    assert result["lag_min_ns"] == near(case["lag_ns"])
    assert result["lag_max_ns"] == near(case["lag_ns"])
    assert result["lag_low_margin_ns"] == near(case["expect_low_margin_ns"])
    assert result["lag_high_margin_ns"] == near(case["expect_high_margin_ns"])


def test_lag_figures_printed(records):
    case = CASES["known_lag"]
    run = run_cli("adc_sine", str(records["known_lag"]), "--vdd", "1.8")
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["lag_min_ns"] == near(case["lag_ns"])
    assert printed["lag_max_ns"] == near(case["lag_ns"])
    assert printed["lag_low_margin_ns"] == near(case["expect_low_margin_ns"])
    assert printed["lag_high_margin_ns"] == near(case["expect_high_margin_ns"])


@pytest.mark.parametrize("name", ["spread_lags_low_first", "spread_lags_high_first"])
def test_worst_lag_on_each_side(records, name):
    case = CASES[name]
    result = measure.converter(records[name], case["vdd"])
    assert result["cycle_slips"] == 0
    assert result["lag_min_ns"] == near(case["expect_min_ns"])
    assert result["lag_max_ns"] == near(case["expect_max_ns"])
    assert result["lag_low_margin_ns"] == near(case["expect_min_ns"] - 0.6)
    assert result["lag_high_margin_ns"] == near(case["clock_ns"] - case["expect_max_ns"])


def test_late_slip_leaves_no_upper_margin(records):
    result = measure.converter(records["inserted_slip"], 1.8)
    assert result["cycle_slips"] >= 1
    # the edge of period 120 lands 0.5 ns into period 121
    assert result["lag_high_margin_ns"] == near(-0.5)
    assert result["lag_low_margin_ns"] == near(5.5 - 0.6)
    run = run_cli("adc_sine", str(records["inserted_slip"]), "--vdd", "1.8")
    assert figures(run.stdout)["lag_high_margin_ns"] <= 0


def test_early_slip_leaves_no_lower_margin(records):
    result = measure.converter(records["early_slip"], 1.8)
    assert result["cycle_slips"] >= 1
    assert result["lag_min_ns"] == near(-0.5)
    assert result["lag_low_margin_ns"] <= 0
    assert result["lag_high_margin_ns"] == near(10.0 - 5.5)


def test_lost_edge_leaves_no_upper_margin():
    clock = 10e-9 * np.arange(12)
    window = measure.Window(clock[1:11])
    # one edge 5 ns into each period, none in the period from 40 ns
    divider = np.delete(clock[:-1] + 5e-9, 4)
    lags, upper = measure.divider_lags(window, clock, divider, record_end=clock[-1])
    found = measure.lag_figures(lags, upper)
    assert found["lag_high_margin_ns"] <= 0
    assert found["lag_low_margin_ns"] == pytest.approx(4.4)


def test_stopped_divider_leaves_no_upper_margin():
    clock = 10e-9 * np.arange(12)
    window = measure.Window(clock[1:11])
    divider = clock[:6] + 5e-9
    lags, upper = measure.divider_lags(window, clock, divider, record_end=clock[-1] + 3e-9)
    assert measure.lag_figures(lags, upper)["lag_high_margin_ns"] <= 0


def test_lag_needs_the_divider_vector(records, tmp_path):
    text = Path(records["known_lag"]).read_text().splitlines()
    header = text[0].split()
    column = header.index("div")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column)
            for line in text]
    path = tmp_path / "no_divider.dat"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match="vectors missing"):
        measure.converter(path, 1.8)
    run = run_cli("adc_sine", str(path), "--vdd", "1.8")
    assert run.returncode != 0
    assert "lag" not in run.stdout


def test_truncated_record_gives_no_lag(records, tmp_path):
    run = run_cli("adc_sine", str(records["truncated"]), "--vdd", "1.8")
    assert run.returncode != 0
    assert "lag" not in run.stdout
    run = run_cli("adc_sine", str(tmp_path / "absent.dat"), "--vdd", "1.8")
    assert run.returncode != 0
    assert "lag" not in run.stdout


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
