import numpy as np
import pytest

from wacringadc.tuning import harmonics, read_table
from wacringadc.waveform import MeasurementError

VIN = np.linspace(-0.1, 0.1, 9)
KV = 250e6


def curve(c2=0.0, c3=0.0, kv=KV):
    return 250e6 + kv * VIN + c2 * VIN ** 2 + c3 * VIN ** 3


def write(tmp_path, rows, header="vin_v f_hz"):
    path = tmp_path / "tuning.txt"
    path.write_text("\n".join([header] + [f"{v} {f}" for v, f in rows]) + "\n")
    return path


def test_second_harmonic_of_a_known_curve():
    # 0.5 c2 A^2 / (KV A) = 0.01 at A = 0.1 V
    figures = harmonics(VIN, curve(c2=0.02 * KV / 0.1), 0.1)
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["kv_mhz_per_v"] == pytest.approx(250.0, rel=1e-6)
    assert figures["hd3_dbc"] < -150


def test_third_harmonic_of_a_known_curve():
    c3 = 1e-3 * KV * 0.1 / (0.1 ** 3 * (0.25 - 0.75e-3))
    figures = harmonics(VIN, curve(c3=c3), 0.1)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["hd2_dbc"] < -150


def test_half_gain_and_inverted_input_show():
    assert harmonics(VIN, curve(kv=KV / 2), 0.1)["kv_mhz_per_v"] == pytest.approx(125.0)
    assert harmonics(VIN, curve(kv=-KV), 0.1)["kv_mhz_per_v"] == pytest.approx(-250.0)


def test_table_round_trip(tmp_path):
    path = write(tmp_path, zip(VIN, curve(c2=1e8)))
    vin, frequency = read_table(path)
    assert harmonics(vin, frequency, 0.1)["hd2_dbc"] == pytest.approx(
        harmonics(VIN, curve(c2=1e8), 0.1)["hd2_dbc"])


def test_too_few_points_fail():
    with pytest.raises(MeasurementError):
        harmonics(VIN[::2], curve()[::2], 0.1)


def test_points_short_of_the_amplitude_fail():
    with pytest.raises(MeasurementError):
        harmonics(VIN / 2, curve(), 0.1)


def test_garbled_and_missing_tables_fail(tmp_path):
    rows = list(zip(VIN, curve()))
    path = write(tmp_path, rows)
    path.write_text(path.read_text().replace(f"{VIN[3]} ", "nan-ish "))
    with pytest.raises(MeasurementError):
        read_table(path)
    with pytest.raises(MeasurementError):
        read_table(write(tmp_path, rows, header="vin f"))
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
