import numpy as np
import pytest

from wacringadc import blocks
from wacringadc.waveform import MeasurementError


def test_crossing_slope_of_a_sine():
    time = np.linspace(0, 40e-9, 40001)
    wave = 0.7 * np.sin(2 * np.pi * 250e6 * time)
    expected = 2 * np.pi * 250e6 * 0.7
    assert blocks.crossing_slope(time, wave, 5e-9, 40e-9) == pytest.approx(expected, rel=0.01)


def test_crossing_slope_counts_both_directions():
    # a sawtooth-like wave whose rising and falling slopes differ by 3 to 1
    time = np.linspace(0, 40e-9, 40001)
    phase = (time * 250e6) % 1
    wave = np.interp(phase, [0, 0.25, 1], [-1, 1, -1])
    rising, falling = 2 / (0.25 * 4e-9), 2 / (0.75 * 4e-9)
    assert blocks.crossing_slope(time, wave, 5e-9, 40e-9) == pytest.approx((rising + falling) / 2, rel=0.02)


def test_crossing_slope_needs_crossings():
    time = np.linspace(0, 40e-9, 1001)
    with pytest.raises(MeasurementError):
        blocks.crossing_slope(time, 0.2 + 0 * time, 0, 40e-9)


def test_printed_takes_the_last_value():
    log = "c_int = 1.5e-12\nother = 3\nc_int = 2.35e-12\n"
    assert blocks.printed(log, "c_int") == 2.35e-12


@pytest.mark.parametrize("log", ["", "c_int = nan\n", "c_int=\n"])
def test_printed_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        blocks.printed(log, "c_int")


def test_read_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    time, first, second = blocks.read_columns(path, 2)
    assert list(first) == [1, 2] and list(second) == [5, 6] and time[1] == 1e-9


def test_read_columns_wrong_count_or_missing(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError):
        blocks.read_columns(path, 2)
    with pytest.raises(MeasurementError):
        blocks.read_columns(tmp_path / "none.dat", 1)


def test_pump_states_cover_every_switch_state():
    text = blocks.pump_states(1.8)
    for up in (0, 1):
        for bit in (0, 1):
            assert text.count(f"echo \"pump: up {up} bit {bit} ") == 3
    assert "alter vup dc = 1.8" in text and "alter vbitb dc = 0.0" in text


def test_trim_alters_bits():
    text = blocks.trim_alters(18, 1.8)
    assert text.split("\n") == ["alter vt0 dc = 0", "alter vt1 dc = 1.8", "alter vt2 dc = 0",
                                "alter vt3 dc = 0", "alter vt4 dc = 1.8"]


def test_environment(monkeypatch, tmp_path):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
              "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    env = blocks.environment()
    assert env["run_dir"] == tmp_path and env["vdd"] == 1.62 and env["temp"] == -40
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(MeasurementError):
        blocks.environment()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasurementError):
        blocks.environment()
