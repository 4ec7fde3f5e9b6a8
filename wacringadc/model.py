"""Behavioural loop model, stepped once per clock period with one corner's block parameters."""

import json
import math
import time
from bisect import bisect_right
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .measure import sndr_db
from .tuning import MIN_POINTS, harmonics
from .waveform import MeasurementError

# plan figures
KV = 250e6
CENTRE_RATIO = 2.5
CP1_RATIO = 1.13
I2_OVER_I1 = 1.2

SEED = 1

# SNDR sweep
RECORD = 2 ** 18
SETTLE = 1000
TONE_HZ = 12e3
BAND_HZ = 100e3
AMPLITUDES_MV = (10, 20, 30, 40, 50, 70, 100, 140)
TEST_LEVEL = 0.1

# lag and window runs
LAG_TONE_HZ = 1e6
LAG_SETTLE = 50
LAG_PERIODS = 20000

# start-up after EN
STARTUP_PERIODS = 250
STARTUP_QUIET = 30
STARTUP_PHASES = 8

DENSITY_SETTLE = 200

# the ring's frequency noise, split into the sources shared with the rest of
# the converter (bias, VL, base-current diode, amplifier tail reference) and the others
RING_SPLIT = ("shared_sf_hz2_per_hz", "rest_sf_hz2_per_hz")

# pump table keys and their (UP, BIT) switch states
STATES = {"up0_bit0": (0, 0), "up0_bit1": (0, 1), "up1_bit0": (1, 0), "up1_bit1": (1, 1)}


class ParameterError(Exception):
    """A parameter file that the model can't use."""


# Parameter file

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    return float(value)


def _lookup(raw, name):
    node = raw
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ParameterError(f"{name}: missing")
        node = node[part]
    return node


def _scalar(raw, name, positive=False):
    value = _number(_lookup(raw, name), name)
    if positive and value <= 0:
        raise ParameterError(f"{name}: {value} is not positive")
    return value


def _list(raw, name, length=None, least=1, positive=False, rising=False):
    values = _lookup(raw, name)
    if not isinstance(values, list):
        raise ParameterError(f"{name}: not a list")
    values = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(values) != length:
        raise ParameterError(f"{name}: {len(values)} values, {length} expected")
    if len(values) < least:
        raise ParameterError(f"{name}: {len(values)} values, at least {least} needed")
    if positive and min(values) <= 0:
        raise ParameterError(f"{name}: a value is not positive")
    if rising and any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{name}: values do not rise")
    return values


def check_params(raw):
    """The parameters that the model uses, checked and converted to floats.

    Keys the model does not use are ignored, so the benches can add figures
    for the record.
    """
    params = check_density_params(raw)
    params["quantizer_offset_v"] = _scalar(raw, "quantizer_offset_v")

    for block, density_key in (("path_noise", "psd_v2_per_hz"), ("ring_noise", "sf_hz2_per_hz")):
        points = _list(raw, f"{block}.f_hz", positive=True, rising=True)
        params[block] = {
            "f_hz": points,
            density_key: _list(raw, f"{block}.{density_key}", length=len(points), positive=True),
        }
    # the ring's shared and other sources, kept apart when the bench split them
    split = [key for key in RING_SPLIT if key in raw["ring_noise"]]
    if split and len(split) != len(RING_SPLIT):
        raise ParameterError(f"ring_noise: {', '.join(split)} without the rest of the split")
    for key in split:
        params["ring_noise"][key] = _list(raw, f"ring_noise.{key}",
                                          length=len(params["ring_noise"]["f_hz"]), positive=True)
    for name in ("code", "centre_hz"):
        if name in raw:
            params[name] = _number(raw[name], name)
    return params


def check_density_params(raw):
    """The parameters that a noise-free DC density needs, checked. The full
    parameter file passes too, and its other keys are ignored."""
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file is not a JSON object")
    params = {"corner": str(raw.get("corner", "?"))}
    for name in ("clock_hz", "vdd_v", "c_int_f"):
        params[name] = _scalar(raw, name, positive=True)
    for name in ("iff_a_per_v", "iff_offset_a", "vref_v", "t_mc_s"):
        params[name] = _scalar(raw, name)
    if not 0 <= params["t_mc_s"] < 1 / params["clock_hz"]:
        raise ParameterError(f"t_mc_s: {params['t_mc_s']} is not within one clock period")
    vin = _list(raw, "tuning.vin_v", least=MIN_POINTS, rising=True)
    params["tuning"] = {
        "vin_v": vin,
        "f_hz": _list(raw, "tuning.f_hz", length=len(vin), positive=True),
    }
    vint = _list(raw, "vint_v", least=2, rising=True)
    params["vint_v"] = vint
    params["pump_a"] = {key: _list(raw, f"pump_a.{key}", length=len(vint)) for key in STATES}
    return params


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return check_params(raw)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def tuning_fit(params):
    """c0 .. c3 of the cubic fit f = c0 + c1 v + c2 v^2 + c3 v^3, as in the tuning bench."""
    tuning = params["tuning"]
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(
        tuning["vin_v"], tuning["f_hz"], 3))


# Loop description

@dataclass(frozen=True)
class Setup:
    """One loop to step: tuning polynomial, pump table, IFF and the noise sources."""

    T: float
    tuning: tuple
    vint: tuple
    pumps: dict
    iff_gain: float
    iff_offset: float
    C: float
    vref: float
    quantizer_offset: float
    vdd: float
    t_mc: float
    path_noise: tuple = None
    ring_noise: tuple = None


def _pump_table(params):
    return {switches: tuple(params["pump_a"][key]) for key, switches in STATES.items()}


def density_setup(params):
    """The loop without noise and without the quantizer's offset."""
    return Setup(
        T=1 / params["clock_hz"],
        tuning=tuning_fit(params),
        vint=tuple(params["vint_v"]),
        pumps=_pump_table(params),
        iff_gain=params["iff_a_per_v"],
        iff_offset=params["iff_offset_a"],
        C=params["c_int_f"],
        vref=params["vref_v"],
        quantizer_offset=0.0,
        vdd=params["vdd_v"],
        t_mc=params["t_mc_s"],
    )


def ring_spectrum(params, key="sf_hz2_per_hz"):
    return (tuple(params["ring_noise"]["f_hz"]), tuple(params["ring_noise"][key]))


def full_setup(params):
    return replace(
        density_setup(params),
        quantizer_offset=params["quantizer_offset_v"],
        path_noise=(tuple(params["path_noise"]["f_hz"]),
                    tuple(params["path_noise"]["psd_v2_per_hz"])),
        ring_noise=ring_spectrum(params),
    )


def pump_at(setup, VINT):
    """The four switch-state currents at one VINT, interpolated in the table."""
    return {state: float(np.interp(VINT, setup.vint, currents))
            for state, currents in setup.pumps.items()}


def _cp1_currents(setup):
    """Current into VINT at VREF with UP low and with UP high, each averaged over BIT."""
    at = pump_at(setup, setup.vref)
    return 0.5 * (at[0, 0] + at[0, 1]), 0.5 * (at[1, 0] + at[1, 1])


def pump_swings(setup):
    """CP1's swing, CP2's current and CP1's charge-to-discharge ratio at VREF.

    CP2's own asymmetry can't be told apart from CP1's ratio in the table, so
    the ratio carries it.
    """
    at = pump_at(setup, setup.vref)
    up_low, up_high = _cp1_currents(setup)
    CP2 = 0.25 * ((at[0, 0] - at[0, 1]) + (at[1, 0] - at[1, 1]))
    ratio = up_low / -up_high if up_high else math.inf
    return up_low - up_high, CP2, ratio


def constant_pumps(setup, CP1_down, CP1_up, CP2):
    return {
        (up, bit): ((CP1_up if up == 0 else -CP1_down) + (CP2 if bit == 0 else -CP2),)
        * len(setup.vint)
        for up in (0, 1) for bit in (0, 1)
    }


def ideal_setup(params):
    """Linear tuning at the plan's centre and the fit's slope, no noise, and
    pumps at the plan's ratios with neither leak nor DC error."""
    setup = full_setup(params)
    c1 = setup.tuning[1]
    CP1_down = pump_swings(setup)[0] / (1 + CP1_RATIO)
    return replace(
        setup,
        tuning=(CENTRE_RATIO / setup.T, c1, 0.0, 0.0),
        pumps=constant_pumps(setup, CP1_down, CP1_RATIO * CP1_down, I2_OVER_I1 * CP1_down),
        iff_offset=0.0,
        quantizer_offset=0.0,
        path_noise=None,
        ring_noise=None,
    )


def lock_lag(setup):
    """e0, where CP1's charge and discharge balance at VREF.

    A CP1 that can't balance (no swing, or both currents one way) gives the
    window's middle, so a broken pump still runs and shows in the figures.
    """
    up_low, up_high = _cp1_currents(setup)
    if up_low <= 0 or up_high >= 0:
        return 0.5 * (setup.T + setup.t_mc)
    return setup.T * up_low / (up_low - up_high)


# Noise

def shaped_noise(rng, count, sample_hz, f_points, psd_points):
    """Gaussian noise with the one-sided PSD given at f_points, interpolated
    log-log and held flat beyond the ends."""
    white = rng.standard_normal(count)
    freqs = np.fft.rfftfreq(count, 1 / sample_hz)
    log_psd = np.interp(np.log(np.maximum(freqs, f_points[0])), np.log(f_points), np.log(psd_points))
    # unit white noise has a one-sided PSD of 2/fs
    gain = np.sqrt(np.exp(log_psd) * sample_hz / 2)
    return np.fft.irfft(np.fft.rfft(white) * gain, count)


def noise(setup, count, seed):
    """Input-referred path noise vn (V) and ring frequency noise fn (Hz).

    Both are always drawn, in this order, so that one source's draw does not
    depend on whether the other is on.
    """
    rng = np.random.default_rng(seed)
    sample_hz = 1 / setup.T
    sources = []
    for spectrum in (setup.path_noise, setup.ring_noise):
        if spectrum:
            sources.append(shaped_noise(rng, count, sample_hz, *spectrum))
        else:
            rng.standard_normal(count)
            sources.append(np.zeros(count))
    return sources


# Loop state and one clock period

class Loop:
    """State between clock edges.

    u is the VCO's phase at the clock edge less the phase of the divider's
    next edge, in VCO cycles, so it is negative while that edge is ahead.
    """

    __slots__ = ("u", "VINT", "b", "b_before", "clk2", "div2", "released",
                 "T", "C", "t_mc", "threshold", "vdd", "breaks", "currents")

    def __init__(self, setup, u, VINT, b=0, released=True):
        self.u = u
        self.VINT = VINT
        self.b = b
        self.b_before = 0
        self.clk2 = 0
        self.div2 = 0
        self.released = released
        self.T = setup.T
        self.C = setup.C
        self.t_mc = setup.t_mc
        self.threshold = setup.vref + setup.quantizer_offset
        self.vdd = setup.vdd
        self.breaks = setup.vint[1:-1]
        self.currents = _segments(setup)


def _segments(setup):
    """currents[bit][up][segment] = (slope, intercept).

    Beyond the table the end segments are extrapolated, which overstates the
    pumps near the rails, where their devices leave saturation.
    """
    vint = setup.vint
    currents = [[None, None], [None, None]]
    for (up, bit), points in setup.pumps.items():
        segments = []
        for index in range(len(vint) - 1):
            slope = (points[index + 1] - points[index]) / (vint[index + 1] - vint[index])
            segments.append((slope, points[index] - slope * vint[index]))
        currents[bit][up] = segments
    return currents


def run_periods(loop, x, IFF):
    """Steps the loop over every period and returns, per period, b, VINT at
    its end, the divider's edge count and its first and last lag.

    Each period, in order:
    - divider: its edges as lags e behind the clock edge. At each edge the
      modulus flop takes BIT, or the previous period's BIT when the edge comes
      before BIT has settled (e not beyond t_mc).
    - phase detector: UP is the XOR of the CLK/2 and DIV/2 toggles. Until the
      first divider edge both toggles are held, with UP low. That edge releases
      them without toggling DIV/2, so the detector starts in its locking
      polarity (UP high from the clock edge to the divider edge).
    - pumps: CP1 (on UP), CP2 (on BIT) and IFF into VINT, clamped to the rails.
    - quantizer: BIT from VINT against VREF plus the offset.

    The steps are written out in one loop because this is the model's inner
    loop, run some 4 million times a corner.
    """
    T, C, t_mc, threshold, vdd = loop.T, loop.C, loop.t_mc, loop.threshold, loop.vdd
    breaks, currents = loop.breaks, loop.currents
    u, VINT, b, b_before = loop.u, loop.VINT, loop.b, loop.b_before
    clk2, div2, released = loop.clk2, loop.div2, loop.released
    count = len(x)
    bits = [0] * count
    levels = [0.0] * count
    edges = [0] * count
    first = [math.nan] * count
    last = [math.nan] * count
    for k, (x_k, IFF_k) in enumerate(zip(x, IFF)):
        bits[k] = b

        if released:
            clk2 ^= 1
        level = clk2 ^ div2
        high = 0.0
        start = 0.0
        cycles = x_k + 2.0
        TV = T / cycles
        n = 0
        while u + cycles > 0.0:
            e = -u * TV
            u -= 3 if (b if e > t_mc else b_before) else 2
            if n == 0:
                first[k] = e
            n += 1
            if level:
                high += e - start
            start = e
            if released:
                div2 ^= 1
            else:
                released = True
            level = clk2 ^ div2
        u += cycles
        if level:
            high += T - start
        if n:
            edges[k] = n
            last[k] = start

        by_up = currents[b]
        segment = bisect_right(breaks, VINT)
        slope, intercept = by_up[1][segment]
        current_high = intercept + slope * VINT
        slope, intercept = by_up[0][segment]
        current_low = intercept + slope * VINT
        VINT += (high * current_high + (T - high) * current_low + T * IFF_k) / C
        VINT = min(max(VINT, 0.0), vdd)
        levels[k] = VINT

        b_before = b
        b = 1 if VINT > threshold else 0

    loop.u, loop.VINT, loop.b, loop.b_before = u, VINT, b, b_before
    loop.clk2, loop.div2, loop.released = clk2, div2, released
    return bits, levels, edges, first, last


# Runs

@dataclass
class Run:
    """Per period: the bit b, VINT at its end, the divider edge count and the
    first and last lag."""

    b: np.ndarray
    VINT: np.ndarray
    edges: np.ndarray
    first: np.ndarray
    last: np.ndarray
    T: float
    t_mc: float

    def slipped(self):
        """Periods without exactly one divider edge, or whose edge came before
        BIT settled."""
        stale = (self.edges >= 1) & ~(self.first > self.t_mc)
        return (self.edges != 1) | stale

    def slips(self, start=0, stop=None):
        return int(np.count_nonzero(self.slipped()[start:stop]))

    def lags(self, start=0, stop=None):
        first = self.first[start:stop]
        return first[self.edges[start:stop] >= 1]

    def margins(self, start=0, stop=None):
        """Least distance of the lag to each window edge, in seconds.

        An extra edge in a period is the next period's, early. A period
        without an edge lost it into the next period, late.
        """
        stop = len(self.b) if stop is None else stop
        count = self.edges[start:stop]
        first = self.first[start:stop]
        following = np.append(self.first, math.nan)[start + 1:stop + 1]
        has_following = np.append(self.edges, 0)[start + 1:stop + 1] >= 1
        late = np.where(has_following, following, self.T)
        lows = np.concatenate([first[count >= 1] - self.t_mc,
                               self.last[start:stop][count >= 2] - self.T - self.t_mc])
        highs = np.concatenate([self.T - first[count >= 1], -late[count == 0]])
        return (float(lows.min()) if lows.size else math.inf,
                float(highs.min()) if highs.size else math.inf)


def loop_inputs(setup, vin, seed):
    """x and IFF for every period, with the path and ring noise."""
    vin = np.asarray(vin, dtype=float)
    vn, fn = noise(setup, len(vin), seed)
    v = vin + vn
    c0, c1, c2, c3 = setup.tuning
    f = c0 + v * (c1 + v * (c2 + v * c3))
    x = (f + fn) * setup.T - 2.0
    IFF = setup.iff_gain * v + setup.iff_offset
    return x, IFF


def locked(setup, x):
    """A loop that starts at its lock point: lag e0, VINT at VREF, detector released."""
    TV = setup.T / (x + 2.0)
    return Loop(setup, -lock_lag(setup) / TV, setup.vref)


def simulate(setup, vin, seed=SEED, loop=None):
    x, IFF = loop_inputs(setup, vin, seed)
    if loop is None:
        loop = locked(setup, float(x[0]))
    b, VINT, edges, first, last = run_periods(loop, x.tolist(), IFF.tolist())
    return Run(np.array(b, dtype=np.int8), np.array(VINT), np.array(edges),
               np.array(first), np.array(last), setup.T, setup.t_mc)


def sine(setup, amplitude, tone_hz, settle, periods):
    """A sine whose phase is zero at the first judged period."""
    k = np.arange(settle + periods) - settle
    return amplitude * np.sin(2 * np.pi * tone_hz * setup.T * k)


def coherent_tone(setup, tone_hz=TONE_HZ, record=RECORD):
    """The odd bin nearest tone_hz, in Hz."""
    bin_width = 1 / (setup.T * record)
    nearest = int(round(tone_hz / bin_width))
    odd = nearest if nearest % 2 else nearest + (1 if tone_hz / bin_width > nearest else -1)
    return odd * bin_width


def sndr_run(setup, amplitude, seed=SEED, record=RECORD, settle=SETTLE, band=BAND_HZ):
    """SNDR of the judged bits for a sine near 12 kHz, and the slips in them."""
    vin = sine(setup, amplitude, coherent_tone(setup, record=record), settle, record)
    run = simulate(setup, vin, seed)
    return sndr_db(run.b[settle:], 1 / setup.T, band=band), run.slips(settle)


def sndr_sweep(setup, amplitudes_mv=AMPLITUDES_MV, seed=SEED):
    return {amplitude: sndr_run(setup, 1e-3 * amplitude, seed) for amplitude in amplitudes_mv}


def lag_run(setup, seed=SEED, amplitude=TEST_LEVEL):
    """Lag figures under the 1 MHz sine, in ns, with the slips."""
    vin = sine(setup, amplitude, LAG_TONE_HZ, LAG_SETTLE, LAG_PERIODS)
    run = simulate(setup, vin, seed)
    low, high = run.margins(LAG_SETTLE)
    lags = run.lags(LAG_SETTLE)
    if len(lags) == 0:
        raise MeasurementError("the divider gave no edge in the lag run")
    return {
        "lag_low_margin_ns": 1e9 * low,
        "lag_high_margin_ns": 1e9 * high,
        "cycle_slips": run.slips(LAG_SETTLE),
        "lag_span_ns": 1e9 * (lags.max() - lags.min()),
        "lag_mean_ns": 1e9 * lags.mean(),
        "vint_low_v": float(run.VINT[LAG_SETTLE:].min()),
        "vint_high_v": float(run.VINT[LAG_SETTLE:].max()),
    }


def source_setups(params):
    """The ideal loop, and the ideal loop with one source of the real one added."""
    setup = full_setup(params)
    ideal = ideal_setup(params)
    c0, c1, c2, c3 = setup.tuning
    centre = CENTRE_RATIO / setup.T
    at_vref = pump_at(setup, setup.vref)
    leak = {state: tuple(ideal.pumps[state][index] + setup.pumps[state][index] - at_vref[state]
                         for index in range(len(setup.vint)))
            for state in setup.pumps}
    split = {}
    if all(key in params["ring_noise"] for key in RING_SPLIT):
        split = {
            "ring_shared": replace(ideal, ring_noise=ring_spectrum(params, RING_SPLIT[0])),
            "ring_rest": replace(ideal, ring_noise=ring_spectrum(params, RING_SPLIT[1])),
        }
    return {
        "quantization": ideal,
        "ring_noise": replace(ideal, ring_noise=setup.ring_noise),
        **split,
        "path_noise": replace(ideal, path_noise=setup.path_noise),
        "hd2": replace(ideal, tuning=(centre, c1, c2, 0.0)),
        "hd3": replace(ideal, tuning=(centre, c1, 0.0, c3)),
        "leak": replace(ideal, pumps=leak),
        "trim": replace(ideal, tuning=(c0, c1, 0.0, 0.0)),
    }


def window_budget(params, seed=SEED):
    """The lag's span on the ideal loop, and the shift of its mean lag from
    each DC term alone, in ns."""
    setup = full_setup(params)
    ideal = ideal_setup(params)
    c0, c1, _, _ = setup.tuning
    _, _, ratio = pump_swings(setup)
    CP1_down = pump_swings(ideal)[0] / (1 + CP1_RATIO)
    CP2 = I2_OVER_I1 * CP1_down
    terms = {
        "trim": replace(ideal, tuning=(c0, c1, 0.0, 0.0)),
        "dc_current": replace(ideal, iff_offset=setup.iff_offset),
        "cp1_ratio": replace(ideal, pumps=constant_pumps(ideal, CP1_down, ratio * CP1_down, CP2)),
    }
    reference = lag_run(ideal, seed)
    figures = {"window_dynamic_ns": reference["lag_span_ns"]}
    for name, variant in terms.items():
        figures[f"window_{name}_ns"] = lag_run(variant, seed)["lag_mean_ns"] - reference["lag_mean_ns"]
    return figures


def startup(setup, vin, VINT, phase, seed=SEED):
    """One start from EN: VINT and the VCO's phase as given, the divider's
    first edge two VCO cycles on, the detector held until that edge."""
    first_bit = 1 if VINT > setup.vref + setup.quantizer_offset else 0
    return simulate(setup, vin, seed, Loop(setup, phase - 2.0, VINT, first_bit, released=False))


def startup_slips(setup, starts=None, seed=SEED):
    """Slips after clock cycle 30, summed over the starting VINTs (both rails
    unless given), the start phases and both inputs, and the last period
    that slipped (-1 for none)."""
    inputs = (np.zeros(STARTUP_PERIODS), sine(setup, TEST_LEVEL, LAG_TONE_HZ, 0, STARTUP_PERIODS))
    total, latest = 0, -1
    for vin in inputs:
        for VINT in starts or (0.0, setup.vdd):
            for index in range(STARTUP_PHASES):
                run = startup(setup, vin, VINT, index / STARTUP_PHASES, seed)
                total += run.slips(STARTUP_QUIET)
                slipped = np.nonzero(run.slipped())[0]
                if len(slipped):
                    latest = max(latest, int(slipped[-1]))
    return total, latest


def density(params, vin, periods, seed=SEED):
    """Mean of b over `periods` periods after 200 settling ones, at a DC input,
    on the loop without noise. Only the keys that a DC density needs are read,
    so the full parameter file gives the same answer as density_parameters'."""
    setup = density_setup(check_density_params(params))
    run = simulate(setup, np.full(DENSITY_SETTLE + periods, float(vin)), seed)
    return float(run.b[DENSITY_SETTLE:].mean())


# Command

def _print(name, value):
    print(f"{name} = {value:.6g}")


def report(params, seed=SEED):
    clock = time.process_time()
    spent = {}

    def lap(name):
        nonlocal clock
        now = time.process_time()
        spent[name] = now - clock
        clock = now

    setup = full_setup(params)
    c0, c1 = setup.tuning[:2]
    tuning = params["tuning"]
    fit = harmonics(tuning["vin_v"], tuning["f_hz"], TEST_LEVEL)
    cp1_swing, CP2, ratio = pump_swings(setup)
    print(f"# corner {params['corner']}, seed {seed}, clock {1e-6 / setup.T:g} MHz")
    if "code" in params and "centre_hz" in params:
        print(f"# trim search: code {params['code']:g}, centre {params['centre_hz'] / 1e6:.3f} MHz")
    print(f"# tuning fit: centre {c0 / 1e6:.3f} MHz, hd2 {fit['hd2_dbc']:.2f} dBc, "
          f"hd3 {fit['hd3_dbc']:.2f} dBc at {1e3 * TEST_LEVEL:g} mV")
    print(f"# pumps at VREF: CP1 swing {1e6 * cp1_swing:.3f} uA, ratio {ratio:.4f}, "
          f"CP2 {1e6 * CP2:.3f} uA, e0 {1e9 * lock_lag(setup):.3f} ns")
    path_f, path_psd = setup.path_noise
    band = np.geomspace(max(path_f[0], 1.0), BAND_HZ, 400)
    in_band = np.trapezoid(np.exp(np.interp(np.log(band), np.log(path_f), np.log(path_psd))), band)
    ring_f, ring_sf = setup.ring_noise
    sf_1mhz = math.exp(np.interp(math.log(1e6), np.log(ring_f), np.log(ring_sf)))
    print(f"# path noise {1e6 * math.sqrt(in_band):.1f} uV rms from {path_f[0] / 1e3:g} to "
          f"{BAND_HZ / 1e3:g} kHz; ring L(1 MHz) {10 * math.log10(sf_1mhz / 2e12):.1f} dBc/Hz")
    _print("slope_mhz_per_v", c1 / 1e6)
    _print("slope_error_pct", 100 * (c1 / KV - 1))

    sweep = sndr_sweep(setup, seed=seed)
    for amplitude, (value, slips) in sweep.items():
        print(f"# {amplitude} mV: SNDR {value:.2f} dB, {slips} slips")
    peak = max(sweep, key=lambda amplitude: sweep[amplitude][0])
    _print("sndr_peak_db", sweep[peak][0])
    _print("peak_amplitude_mv", peak)
    _print("sndr_100mv_db", sweep[100][0])
    lap("SNDR sweep")

    lags = lag_run(setup, seed)
    print(f"# 1 MHz at {1e3 * TEST_LEVEL:g} mV: lag span {lags['lag_span_ns']:.3f} ns, "
          f"mean {lags['lag_mean_ns']:.3f} ns, VINT {lags['vint_low_v']:.3f} "
          f"to {lags['vint_high_v']:.3f} V")
    for name in ("lag_low_margin_ns", "lag_high_margin_ns", "cycle_slips"):
        _print(name, lags[name])
    lap("lag run")

    for source, variant in source_setups(params).items():
        value, slips = sndr_run(variant, TEST_LEVEL, seed)
        if slips:
            print(f"# {source} alone: {slips} slips")
        _print(f"sndr_only_{source}_db", value)
    lap("source terms")

    window = window_budget(params, seed)
    for name, value in window.items():
        _print(name, value)
    used = window["window_dynamic_ns"] + sum(
        abs(window[f"window_{name}_ns"]) for name in ("trim", "dc_current", "cp1_ratio"))
    print(f"# window: {used:.3f} ns used of {1e9 * (setup.T - setup.t_mc):.3f} ns")
    lap("window budget")

    clamped, clamped_latest = startup_slips(setup, (setup.vref,), seed)
    print(f"# start-up from VREF: {clamped} slips after cycle {STARTUP_QUIET}, "
          f"last slip in period {clamped_latest}")
    total, latest = startup_slips(setup, seed=seed)
    print(f"# start-up from both rails: last slip in period {latest} over "
          f"{2 * 2 * STARTUP_PHASES} starts of {STARTUP_PERIODS} periods")
    _print("startup_slips_after_30", total)
    lap("start-up grid")
    print("# CPU s of the model: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in spent.items()))


def main(argv=None):
    import argparse
    import os
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m wacringadc.model")
    parser.add_argument("params", help="JSON parameter file from the model bench")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    # relative names are the run folder's when signoff runs the bench
    path = Path(args.params)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and not path.exists() and run_folder:
        path = Path(run_folder) / path
    try:
        params = read_params(path)
        report(params, args.seed)
    except (ParameterError, MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
