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


# trim search log: the steps of a search at tt on the extracted VCO
SEARCH_LOG = """search: code 16 f 2.20121E+08
search: code 24 f 2.79039E+08
search: code 20 f 2.50034E+08
search: code 18 f 2.34499E+08
search: code 19 f 2.42503E+08
search: code 19 f 2.42503E+08
search: code 20 f 2.50034E+08
search: chosen code 20 f 2.50034E+08
"""


def write_search(tmp_path, code=20, centre="2.50034E+08"):
    (tmp_path / "search.txt").write_text(f"code = {code}\ncentre_hz = {centre}\n")


def test_search_log_gives_the_code_and_trials(tmp_path):
    write_search(tmp_path)
    code, trials = blocks.read_search_log(SEARCH_LOG, tmp_path)
    assert code == 20
    assert trials == {16: 2.20121e8, 24: 2.79039e8, 20: 2.50034e8, 18: 2.34499e8, 19: 2.42503e8}


@pytest.mark.parametrize("log", [
    "",
    "\n".join(SEARCH_LOG.splitlines()[:4]) + "\n",
    "\n".join(SEARCH_LOG.splitlines()[:7]) + "\n",
    SEARCH_LOG.replace("code 18 f 2.34499E+08", "code 18 f nan"),
    SEARCH_LOG.replace("chosen code 20", "chosen code 21"),
    SEARCH_LOG + "search: chosen code 19 f 2.42503E+08\n",
], ids=["empty", "truncated", "no_choice", "not_a_number", "untried_code", "two_choices"])
def test_missing_or_truncated_search_log_fails(tmp_path, log):
    write_search(tmp_path)
    with pytest.raises(MeasurementError):
        blocks.read_search_log(log, tmp_path)


@pytest.mark.parametrize("written", [None, (19, "2.42503E+08"), (20, "2.6E+08")],
                         ids=["missing", "other_code", "other_centre"])
def test_search_file_must_match_the_log(tmp_path, written):
    if written:
        write_search(tmp_path, *written)
    with pytest.raises(MeasurementError):
        blocks.read_search_log(SEARCH_LOG, tmp_path)


def test_code_alters_set_each_bit():
    lines = blocks.code_alters("$trial").splitlines()
    assert lines[0].strip() == "let level = supply * (floor($trial / 1) - 2 * floor($trial / 2))"
    assert lines[-2].strip() == "let level = supply * (floor($trial / 16) - 2 * floor($trial / 32))"
    assert [line.split()[1] for line in lines[1::2]] == [f"vtrim{bit}" for bit in range(5)]


def test_device_totals_take_each_devices_total_once():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xo.x13.msky130_fd_pr__nfet_01v8", "onoise.m.xo.x13.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xo.x13.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xo.x0.rbody", "onoise_r.xo.x0.rbody_thermal", "onoise_r.xo.x0.rhead",
             "onoise_r.xo.x0.rhead_1overf", "onoise_rip", "onoise_rip_thermal"]
    assert blocks.device_totals(names) == {
        "onoise.m.xo.x13.msky130_fd_pr__nfet_01v8": ["xo", "x13", "msky130_fd_pr__nfet_01v8"],
        "onoise_r.xo.x0.rbody": ["xo", "x0", "rbody"],
        "onoise_r.xo.x0.rhead": ["xo", "x0", "rhead"],
        "onoise_rip": ["rip"],
    }


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + np.array(rows, dtype="<f8").tobytes())


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]])
    names, columns = blocks.read_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert columns[1, 0] == 1e4 and columns[0, 1] == 2e-9


def test_truncated_or_missing_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2e-9]], points=2)
    with pytest.raises(MeasurementError):
        blocks.read_raw(path)
    with pytest.raises(MeasurementError):
        blocks.read_raw(tmp_path / "none.raw")


def ramp_case(threshold):
    time = np.linspace(0, 150e-9, 3001)
    difference = np.interp(time, [0, 20e-9, 140e-9], [-4e-3, -4e-3, 4e-3])
    clock_edges = np.arange(32e-9, 150e-9, 10e-9)
    decisions = np.interp(clock_edges, time, difference) > threshold
    return clock_edges, decisions, time, difference


@pytest.mark.parametrize("threshold", [0.3e-3, -1.2e-3])
def test_ramp_threshold_within_half_a_step(threshold):
    # 8 mV over 12 periods: steps of 0.67 mV
    found = blocks.ramp_threshold(*ramp_case(threshold))
    assert abs(found - threshold) <= 0.34e-3


@pytest.mark.parametrize("threshold", [5e-3, -5e-3])
def test_ramp_that_misses_the_threshold_fails(threshold):
    with pytest.raises(MeasurementError):
        blocks.ramp_threshold(*ramp_case(threshold))
