import copy
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.signal.windows import blackmanharris

from wacringadc import blocks, model
from wacringadc.measure import sndr_db
from wacringadc.model import ParameterError

CASE = Path(__file__).parent / "cases" / "model_params_tt.json"
KV = 250e6
VIN = np.linspace(-0.1, 0.1, 9)


@pytest.fixture(scope="module")
def params():
    return model.read_params(CASE)


def with_tuning(params, frequencies):
    changed = copy.deepcopy(params)
    changed["tuning"] = {"vin_v": list(VIN), "f_hz": list(frequencies)}
    return changed


def judged_bits(setup, amplitude=0.1):
    vin = model.sine(setup, amplitude, model.coherent_tone(setup), model.SETTLE, model.RECORD)
    return model.simulate(setup, vin).b[model.SETTLE:]


def harmonic_dbc(bits, tone_bin, order, lobe=4):
    spectrum = np.abs(np.fft.rfft((bits - bits.mean()) * blackmanharris(len(bits)))) ** 2

    def power(centre):
        return spectrum[centre - lobe:centre + lobe + 1].sum()

    return 10 * np.log10(power(order * tone_bin) / power(tone_bin))


# Noise shaping of the loop

def octave_drops(setup):
    bits = judged_bits(setup).astype(float)
    sndr = [sndr_db(bits, 1e8, band=band) for band in (100e3, 200e3, 400e3)]
    return sndr[0], -np.diff(sndr)


def test_ideal_loop_is_second_order(params):
    # in-band noise of an n-th order loop grows as band^(2n + 1), 15 dB an octave for n = 2
    sndr, drops = octave_drops(model.ideal_setup(params))
    assert sndr > 100
    assert np.all((drops > 13) & (drops < 17)), drops


def test_first_order_loop_fails_the_second_order_check(params):
    ideal = model.ideal_setup(params)
    # without CP1, VINT integrates only CP2 against IFF
    first_order = replace(ideal, pumps=model.constant_pumps(ideal, 0.0, 0.0, 12e-6))
    _, drops = octave_drops(first_order)
    assert np.all(drops < 11), drops


# DC transfer

def expected_density(params, vin):
    f = np.polynomial.polynomial.polyval(vin, model.tuning_fit(params))
    return f / params["clock_hz"] - 2


@pytest.mark.parametrize("inputs", [(0.06, -0.035), (-0.035, 0.06)])
def test_dc_density_follows_the_tuning_curve(params, inputs):
    found = [model.density(params, vin, 50000) for vin in inputs]
    for vin, value in zip(inputs, found):
        assert value == pytest.approx(expected_density(params, vin), abs=0.002)
    assert abs(found[0] - found[1]) > 0.2


def density_inputs(raw):
    """What tuning() and pump_table() return, taken from the case file."""
    curve = {"code": raw["code"], "trials_hz": {}, "stage_slope_v_per_s": 1e9,
             "vin_v": raw["tuning"]["vin_v"], "f_hz": raw["tuning"]["f_hz"]}
    pumps = {key: raw[key] for key in ("vref_v", "vint_v", "pump_a", "iff_a_per_v",
                                       "iff_offset_a", "c_int_f")}
    return curve, pumps


def test_density_parameters_give_the_full_files_density(params):
    raw = json.loads(CASE.read_text())
    values = blocks.density_parameters(*density_inputs(raw), "tt", 1.8)
    assert "ring_noise" not in values and "quantizer_offset_v" not in values
    # known answer: the frequency ratio less 2 at the test level
    found = model.density(values, 0.05, 20000)
    assert found == pytest.approx(expected_density(params, 0.05), abs=0.002)
    assert model.density(raw, 0.05, 20000) == found


@pytest.mark.parametrize("vin, expected", [(0.04, 0.6), (-0.06, 0.35)])
def test_density_of_a_straight_tuning_curve(vin, expected):
    # 250 MHz + 250 MHz/V: 260 MHz at 40 mV is 2.6 clock periods, a density of 0.6
    raw = json.loads(CASE.read_text())
    curve, pumps = density_inputs(raw)
    curve = dict(curve, f_hz=[250e6 + KV * vin for vin in curve["vin_v"]])
    values = blocks.density_parameters(curve, pumps, "tt", 1.8)
    assert values["tuning"] == {"vin_v": curve["vin_v"], "f_hz": curve["f_hz"]}
    assert values["code"] == raw["code"] and values["c_int_f"] == raw["c_int_f"]
    assert model.density(values, vin, 20000) == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("key", ["c_int_f", "vref_v", "pump_a", "tuning"])
def test_density_without_a_key_fails(key):
    values = blocks.density_parameters(*density_inputs(json.loads(CASE.read_text())), "tt", 1.8)
    del values[key]
    with pytest.raises(ParameterError, match=key):
        model.density(values, 0.05, 1000)


# Swing noise groups

def test_swing_groups_follow_the_nets(tmp_path):
    netlist = tmp_path / "vco.spice"
    netlist.write_text("""* extracted order and names
.subckt vco IV NB VDDA VSS
X1 vrep vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X2 xrt_d4 IV net_1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=2
X3 net_1_2 net_1_3 VSS sky130_fd_pr__res_high_po_0p35 l=22.5
X4 net_1_3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=22.5
X5 vl swg swn VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4
X6 vbp vl at VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X7 IV bd sbo1 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4
X8 bd bd sbd VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4
X9 pl NB spn VSS sky130_fd_pr__nfet_01v8 w=8 l=8
X10 o1n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X11 VDDA vl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X12 swg pl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4
X13 swg swg swd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4
X14 swd swd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4
C1 vl VSS 1f
.ends vco
""")
    groups = blocks.swing_groups(blocks.subckt_devices(netlist, "vco"))
    assert groups == {"x1": "replica", "x2": "replica", "x3": "replica", "x4": "replica",
                      "x5": "vl_reference", "x6": "replica", "x8": "base_diode",
                      "x9": "tail_reference", "x12": "vl_reference", "x13": "vl_reference",
                      "x14": "vl_reference"}


# Distortion

@pytest.mark.parametrize("hd2_dbc", [-40.0, -50.0])
def test_known_hd2_shows_in_the_bitstream(params, hd2_dbc):
    # 0.5 c2 A^2 / (KV A) sets HD2 at A = 0.1 V
    c2 = 2 * 10 ** (hd2_dbc / 20) * KV / 0.1
    setup = model.full_setup(with_tuning(params, 250e6 + KV * VIN + c2 * VIN ** 2))
    tone_bin = round(model.coherent_tone(setup) * setup.T * model.RECORD)
    bits = judged_bits(setup).astype(float)
    assert harmonic_dbc(bits, tone_bin, 2) == pytest.approx(hd2_dbc, abs=1.5)
    assert harmonic_dbc(bits, tone_bin, 3) < hd2_dbc - 15


# Noise sources

def noise_bandwidth(setup, band=100e3, skip_bins=4, lobe_bins=4):
    bin_hz = 1 / (setup.T * model.RECORD)
    return (int(band / bin_hz) - skip_bins + 1 - (2 * lobe_bins + 1)) * bin_hz


def test_noise_sources_give_their_in_band_level(params):
    sources = model.source_setups(params)
    slope = model.full_setup(params).tuning[1]
    signal = 0.1 ** 2 / 2
    width = noise_bandwidth(sources["quantization"])
    # frequency noise is referred to the input through the slope
    expected = {
        "ring_noise": params["ring_noise"]["sf_hz2_per_hz"][0] / slope ** 2,
        "path_noise": params["path_noise"]["psd_v2_per_hz"][0],
    }
    for source, psd in expected.items():
        value, slips = model.sndr_run(sources[source], 0.1)
        assert slips == 0
        assert value == pytest.approx(10 * np.log10(signal / (psd * width)), abs=1.0), source


# Phase detector window

@pytest.mark.parametrize("scale", [-1.0, 2.0, 0.5])
def test_wrong_feed_forward_breaks_the_window(params, scale):
    good = model.lag_run(model.full_setup(params))
    assert good["cycle_slips"] == 0
    assert min(good["lag_low_margin_ns"], good["lag_high_margin_ns"]) > 0.3

    wrong = dict(params, iff_a_per_v=scale * params["iff_a_per_v"])
    bad = model.lag_run(model.full_setup(wrong))
    assert bad["cycle_slips"] > 0
    assert min(bad["lag_low_margin_ns"], bad["lag_high_margin_ns"]) < 0


def test_loop_started_at_its_lock_point_never_slips(params):
    # an inverted CP1 also locks, but only after slipping once into the XOR's other polarity
    setup = model.full_setup(params)
    for vin in (np.zeros(2000), model.sine(setup, 0.1, 1e6, 0, 2000)):
        assert model.simulate(setup, vin).slips() == 0


def test_edges_before_bit_settles_take_the_stale_bit(params):
    # the divider then counts a modulus that DOUT does not show, so the bitstream loses its shaping
    ideal = model.ideal_setup(params)
    late = replace(ideal, t_mc=3e-9)
    assert model.lag_run(late)["cycle_slips"] > 0
    value, slips = model.sndr_run(late, 0.1)
    assert slips > 0
    assert value < 60


def test_window_terms_follow_the_charge_balance(params):
    T = 1 / params["clock_hz"]
    swing = 21.3e-6
    I2 = 12e-6

    dc = dict(params, iff_offset_a=1e-6)
    assert model.window_budget(dc)["window_dc_current_ns"] == pytest.approx(
        1e9 * T * 1e-6 / swing, abs=0.03)

    # centre 2% low: x falls by 0.05, and the bits' unbalanced charge moves e by 2 I2 T dx / swing
    low = with_tuning(params, 0.98 * (250e6 + KV * VIN))
    assert model.window_budget(low)["window_trim_ns"] == pytest.approx(
        1e9 * 2 * I2 * T * 0.05 / swing, abs=0.05)

    ratio = 1.02 * model.CP1_RATIO
    stronger = copy.deepcopy(params)
    extra = (ratio - model.CP1_RATIO) * 10e-6
    for key in ("up0_bit0", "up0_bit1"):
        stronger["pump_a"][key] = [value + extra for value in params["pump_a"][key]]
    shift = 1e9 * T * (ratio / (1 + ratio) - model.CP1_RATIO / (1 + model.CP1_RATIO))
    assert model.window_budget(stronger)["window_cp1_ratio_ns"] == pytest.approx(shift, abs=0.01)


def test_start_from_either_rail_settles_by_cycle_30(params):
    total, latest = model.startup_slips(model.full_setup(params))
    assert total == 0
    assert 0 < latest < model.STARTUP_QUIET


# Parameter file

def write(tmp_path, raw):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    return path


@pytest.fixture
def raw():
    return json.loads(CASE.read_text())


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.read_params(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"clock_hz": 1e8, "tuning": ')
    with pytest.raises(ParameterError):
        model.read_params(path)


@pytest.mark.parametrize("key", ["c_int_f", "t_mc_s", "tuning.f_hz", "pump_a.up1_bit0",
                                 "ring_noise.sf_hz2_per_hz", "path_noise"])
def test_incomplete_file_fails(tmp_path, raw, key):
    *parents, last = key.split(".")
    node = raw
    for part in parents:
        node = node[part]
    del node[last]
    with pytest.raises(ParameterError, match=key):
        model.read_params(write(tmp_path, raw))


def spoil(raw, change):
    if change == "text":
        raw["c_int_f"] = "2p"
    elif change == "bool":
        raw["vref_v"] = True
    elif change == "zero_capacitance":
        raw["c_int_f"] = 0.0
    elif change == "negative_frequency":
        raw["tuning"]["f_hz"][3] = -raw["tuning"]["f_hz"][3]
    elif change == "six_points":
        raw["tuning"] = {key: values[:6] for key, values in raw["tuning"].items()}
    elif change == "unequal_tuning":
        raw["tuning"]["f_hz"].pop()
    elif change == "unequal_pump":
        raw["pump_a"]["up0_bit1"].pop()
    elif change == "unequal_noise":
        raw["path_noise"]["psd_v2_per_hz"].pop()
    elif change == "zero_noise_frequency":
        raw["ring_noise"]["f_hz"][0] = 0.0
    elif change == "falling_vint":
        raw["vint_v"].reverse()
    return raw


@pytest.mark.parametrize("change", ["text", "bool", "zero_capacitance", "negative_frequency",
                                    "six_points", "unequal_tuning", "unequal_pump",
                                    "unequal_noise", "zero_noise_frequency", "falling_vint"])
def test_bad_values_fail(tmp_path, raw, change):
    with pytest.raises(ParameterError):
        model.read_params(write(tmp_path, spoil(raw, change)))


def test_extra_keys_are_allowed(tmp_path, raw, params):
    raw["pump_dc_gain"] = 120.0
    raw["tuning"]["code"] = 18
    assert model.read_params(write(tmp_path, raw)) == params


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json")]) == 1
    assert "model failed" in capsys.readouterr().err
