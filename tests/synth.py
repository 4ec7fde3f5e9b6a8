"""Synthetic wrdata records for the measurement tests."""

import tomllib
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases" / "converter.toml"
STEP = 25e-12
RAMP_SAMPLES = 4


def cases():
    table = tomllib.loads(CASES.read_text())
    defaults = table.pop("defaults")
    return {name: {**defaults, **case} for name, case in table.items()}


def square(time, transitions, vdd):
    """A signal that starts low and toggles at each transition, with 100 ps edges."""
    count = np.searchsorted(np.sort(transitions), time, side="right")
    level = (count % 2).astype(float)
    kernel = np.ones(RAMP_SAMPLES) / RAMP_SAMPLES
    return vdd * np.convolve(level, kernel, mode="same")


def write(path, time, vectors):
    names = ["time", *vectors]
    columns = np.column_stack([time, *vectors.values()])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, columns, fmt="%.10e")


def converter(path, case):
    """Clock, divider, VCO, DOUT and supplies for a bit pattern at a fixed lag."""
    vdd = case["vdd"]
    period = case["clock_ns"] * 1e-9
    total = case["settle"] + case["periods"] + 6
    pattern = case["pattern"]
    bits = np.array([pattern[k % len(pattern)] for k in range(total)])

    t_enable = case["enable_ns"] * 1e-9
    clock_edges = t_enable + 1e-9 + period * np.arange(total + 1)
    lag = np.full(total + 1, case["lag_ns"] * 1e-9)
    first = case["settle"]
    if "slip_at" in case:
        # the divider edge crosses into the next period and comes back
        lag[first + case["slip_at"]] = period + 0.5e-9
    for index, lag_ns in case.get("lag_at", {}).items():
        lag[first + int(index)] = lag_ns * 1e-9
    divider_edges = clock_edges + lag

    vco_edges = []
    for k in range(total):
        modulus = 2 + bits[k]
        if case.get("stale_at") == k - first:
            modulus = 2 + bits[k - 1]
        start, stop = divider_edges[k] - 0.1e-9, divider_edges[k + 1] - 0.1e-9
        vco_edges.extend(start + (stop - start) * np.arange(1, modulus + 1) / modulus)
    vco_edges = np.array(vco_edges)

    stop_time = clock_edges[-1]
    time = np.arange(0.0, stop_time, STEP)
    clock = square(time, np.sort(np.concatenate([clock_edges, clock_edges + period / 2])), vdd)
    enable = square(time, [t_enable], vdd)
    divider = square(time, np.sort(np.concatenate([divider_edges, divider_edges + 1.5e-9])), vdd)
    half_periods = np.diff(vco_edges) / 2
    vco = square(time, np.sort(np.concatenate([vco_edges, vco_edges[:-1] + half_periods])), vdd)
    # DOUT carries bit k through period k + 1
    dout_level = np.zeros_like(time)
    for k in range(total - 1):
        inside = (time >= clock_edges[k + 1] + 0.3e-9) & (time < clock_edges[k + 2] + 0.3e-9)
        dout_level[inside] = bits[k]
    dout = vdd * np.convolve(dout_level, np.ones(RAMP_SAMPLES) / RAMP_SAMPLES, mode="same")

    vectors = {
        "v(en)": enable, "v(clk)": clock, "v(dout)": dout, "v(ckv)": vco, "div": divider,
        "i(vdda)": np.full_like(time, -case["vdda_ma"] * 1e-3),
        "i(vddd)": np.full_like(time, -case["vddd_ma"] * 1e-3),
    }
    if "cut_ns" in case:
        keep = time < case["cut_ns"] * 1e-9
        time = time[keep]
        vectors = {name: values[keep] for name, values in vectors.items()}
    write(path, time, vectors)
    return path


def startup(path, case, vdd=1.8):
    """EN at 5 ns, the first VCO edge 3 ns later, then the listed periods."""
    t_enable = 5e-9
    periods = np.array(case["periods_ns"]) * 1e-9
    rising = t_enable + 3e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    falling = rising[:-1] + periods / 2
    time = np.arange(0.0, rising[-1] + 1e-9, STEP / 5)
    vectors = {"v(en)": square(time, [t_enable], vdd),
               "v(ckv)": square(time, np.sort(np.concatenate([rising, falling])), vdd)}
    write(path, time, vectors)
    return path


def tone_noise(case):
    n = np.arange(case["samples"])
    rng = np.random.default_rng(case["seed"])
    tone = case["amplitude"] * np.sin(2 * np.pi * case["tone_hz"] / case["sample_rate"] * n)
    return tone + rng.normal(0.0, case["sigma"], len(n))


def quantised_sine(case):
    n = np.arange(case["samples"])
    levels = 2 ** (case["bits"] - 1)
    tone = np.sin(2 * np.pi * case["tone_hz"] / case["sample_rate"] * n + 0.3)
    return np.clip(np.round(tone * levels - 0.5) + 0.5, -levels + 0.5, levels - 0.5) / levels
