"""Converter figures: density, VCO ratio, cycle slips, divider lag, power, start-up and SNDR."""

from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from .waveform import MeasurementError, edges, load, phase, sample

# DOUT is BIT retimed on the next clock edge
LATENCY = 1

# least record after EN for a start-up bound, twice the 20 ns limit
MIN_BOUND_NS = 40.0

# lower edge of the phase detector's window: BIT must settle this long after the clock
LAG_FLOOR_NS = 0.6


@dataclass
class Window:
    """The judged clock periods: edges[k] to edges[k + 1], k = 0 .. periods - 1."""

    edges: np.ndarray

    @property
    def periods(self):
        return len(self.edges) - 1

    @property
    def start(self):
        return self.edges[0]

    @property
    def stop(self):
        return self.edges[-1]


def judged_window(clock_edges, after, settle, periods):
    """The `periods` clock periods that follow `settle` periods after time `after`."""
    later = clock_edges[clock_edges > after]
    first = settle
    # the bits of the last period are read one period later
    if len(later) < first + periods + 1 + LATENCY:
        raise MeasurementError(
            f"truncated: {len(later)} clock edges after enable, "
            f"{first + periods + 1 + LATENCY} needed")
    return Window(later[first:first + periods + 1]), later


def bits(time, dout, window, all_edges, level):
    """The modulus bit of each judged period, read from DOUT mid-period one period later."""
    start = np.searchsorted(all_edges, window.start)
    shifted = all_edges[start + LATENCY:start + LATENCY + window.periods + 1]
    middles = 0.5 * (shifted[:-1] + shifted[1:])
    return (sample(time, dout, middles) > level).astype(int)


def density(bit_values):
    return float(np.mean(bit_values))


def vco_ratio(vco_edges, window):
    """VCO rising edges over the window, interpolated at its ends, per clock period."""
    return (phase(vco_edges, window.stop) - phase(vco_edges, window.start)) / window.periods


def density_error(density_value, ratio):
    return abs(density_value - (ratio - 2.0))


def cycle_slips(window, divider_edges, vco_edges, bit_values):
    """Clock periods without exactly one divider edge, plus divider cycles whose
    VCO edge count is not 2 + the bit of the period they start in."""
    slips = 0
    for k in range(window.periods):
        start, stop = window.edges[k], window.edges[k + 1]
        inside = divider_edges[(divider_edges >= start) & (divider_edges < stop)]
        if len(inside) != 1:
            slips += 1
            continue
        later = divider_edges[divider_edges > inside[0]]
        if len(later) == 0:
            raise MeasurementError("truncated: no divider edge after the judged window")
        count = np.count_nonzero((vco_edges > inside[0]) & (vco_edges <= later[0]))
        if count != 2 + bit_values[k]:
            slips += 1
    return slips


def divider_lags(window, clock_edges, divider_edges, record_end):
    """Lag of the divider's rising edge behind the clock's in each judged period.

    Returns two arrays in seconds: every lag found, and the period length
    minus the lag for each lag that counts against the upper window edge.
    A period that holds exactly one divider edge gives its lag. A period
    without exactly one is a slip, and the edge that left is kept with its
    lag outside the window: below zero if it came early, into the period
    before, and beyond the period if it came late or never came.
    """
    start = int(np.searchsorted(clock_edges, window.start))

    def held(index):
        if index < 0 or index + 1 >= len(clock_edges):
            return None
        inside = (divider_edges >= clock_edges[index]) & (divider_edges < clock_edges[index + 1])
        return divider_edges[inside]

    def late_into(index):
        # 1 when the period before `index` lost its edge into it
        before = held(index - 1)
        return int(before is not None and len(before) == 0)

    lags, upper = [], []
    for index in range(start, start + window.periods):
        clock = clock_edges[index]
        period = clock_edges[index + 1] - clock
        here = held(index)
        before = held(index - 1)

        if len(here) == 0:
            if before is not None and len(before) - 1 - late_into(index - 1) >= 1:
                lags.append(before[-1] - clock)
                continue
            later = divider_edges[divider_edges >= clock_edges[index + 1]]
            # a divider that stopped gives at least the rest of the record
            edge = later[0] if len(later) else record_end
            lags.append(edge - clock)
            upper.append(period - (edge - clock))
            continue

        rest = here
        if len(here) >= 2 and late_into(index):
            # the first edge is the previous period's, late
            lags.append(here[0] - clock_edges[index - 1])
            upper.append(clock - here[0])
            rest = here[1:]
        lags.append(rest[0] - clock)
        upper.append(period - (rest[0] - clock))
        # the next period's edges, early, or extra ones
        for edge in rest[1:]:
            lags.append(edge - clock_edges[index + 1])
    return np.array(lags), np.array(upper)


def lag_figures(lags, upper):
    """Least and largest lag, and the distance to each window edge, in ns.

    The upper margin takes each period's own length, which for a steady
    clock is T minus the largest lag.
    """
    if len(lags) == 0 or len(upper) == 0:
        raise MeasurementError("no divider edges to measure the lag from")
    return {
        "lag_min_ns": 1e9 * lags.min(),
        "lag_max_ns": 1e9 * lags.max(),
        "lag_low_margin_ns": 1e9 * lags.min() - LAG_FLOOR_NS,
        "lag_high_margin_ns": 1e9 * upper.min(),
    }


def power_mw(time, power_w, window):
    """Mean of the supplies' power over the window, in mW."""
    inside = (time >= window.start) & (time <= window.stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few samples in the judged window for power")
    t = np.concatenate(([window.start], time[inside], [window.stop]))
    p = np.concatenate(([sample(time, power_w, window.start)], power_w[inside],
                        [sample(time, power_w, window.stop)]))
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t))
    return 1e3 * energy / (window.stop - window.start)


def startup_ns(time, enable, vco, vdd, tolerance=0.05):
    """From EN rising through VDD/2 to the VCO edge after which every period is
    within tolerance of the final one.

    Returns (nanoseconds, settled). A ring that has not settled, or not run,
    by the end of the record gives the time from EN to the record's end, a
    lower bound, with settled False.
    """
    enable_edges = edges(time, enable, vdd / 2)
    if len(enable_edges) == 0:
        raise MeasurementError("enable never rises")
    t_enable = enable_edges[0]
    bound = 1e9 * (time[-1] - t_enable)
    vco_edges = edges(time, vco, vdd / 2)
    vco_edges = vco_edges[vco_edges > t_enable]
    if len(vco_edges) < 6:
        return bound, False
    periods = np.diff(vco_edges)
    final = periods[-1]
    if time[-1] - vco_edges[-1] > 3 * final:
        return bound, False
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    settled = 0 if len(outside) == 0 else outside[-1] + 1
    # four steady periods at least before the record ends
    if len(periods) - settled < 4:
        return bound, False
    return 1e9 * (vco_edges[settled] - t_enable), True


def sndr_db(bitstream, sample_rate, band=100e3, skip_bins=4, lobe_bins=4):
    """SNDR of a +/-1 (or 0/1) bitstream over the band, Blackman-Harris window.

    The tone is the largest bin in the band. Noise and distortion are summed
    from skip_bins to the band edge, outside the tone's main lobe.
    """
    values = np.asarray(bitstream, dtype=float)
    count = len(values)
    if count < 1024:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * blackmanharris(count))) ** 2
    band_bin = int(band * count / sample_rate)
    if band_bin <= skip_bins + 2 * lobe_bins:
        raise MeasurementError("band too narrow for this record length")
    tone = skip_bins + int(np.argmax(spectrum[skip_bins:band_bin + 1]))
    noise_bins = np.zeros(len(spectrum), dtype=bool)
    noise_bins[skip_bins:band_bin + 1] = True
    noise_bins[max(tone - lobe_bins, 0):tone + lobe_bins + 1] = False
    signal = spectrum[max(tone - lobe_bins, 0):tone + lobe_bins + 1].sum()
    noise = spectrum[noise_bins].sum()
    if noise <= 0:
        raise MeasurementError("no noise in band, the record can't be a converter output")
    return float(10 * np.log10(signal / noise))


# Vector names in the converter decks' wrdata files
ENABLE, CLOCK, DOUT, VCO, DIVIDER = "v(en)", "v(clk)", "v(dout)", "v(ckv)", "div"
SUPPLIES = ("i(vdda)", "i(vddd)")


def converter(path, vdd, settle=50, periods=200, clock_hz=100e6, vin=None, centre_hz=None):
    """Every converter figure of one run, from its waveform file."""
    wave = load(path, [ENABLE, CLOCK, DOUT, VCO, DIVIDER, *SUPPLIES],
                min_span=(settle + periods + 1 + LATENCY) / clock_hz)
    time = wave["time"]
    level = vdd / 2
    enable_edges = edges(time, wave[ENABLE], level)
    if len(enable_edges) == 0:
        raise MeasurementError("enable never rises")
    clock_edges = edges(time, wave[CLOCK], level)
    window, all_edges = judged_window(clock_edges, enable_edges[0], settle, periods)
    vco_edges = edges(time, wave[VCO], level)
    divider_edges = edges(time, wave[DIVIDER], level)
    bit_values = bits(time, wave[DOUT], window, all_edges, level)

    figures = {"cycle_slips": cycle_slips(window, divider_edges, vco_edges, bit_values)}
    figures.update(lag_figures(*divider_lags(window, all_edges, divider_edges, time[-1])))
    ratio = vco_ratio(vco_edges, window)
    figures["vco_ratio"] = ratio
    if figures["cycle_slips"] == 0:
        figures["density"] = density(bit_values)
        figures["density_error"] = density_error(figures["density"], ratio)
    supply_power = -vdd * sum(wave[name] for name in SUPPLIES)
    figures["power_mw"] = power_mw(time, supply_power, window)
    if vin is not None and centre_hz is not None and abs(vin) > 1e-3:
        clock = window.periods / (window.stop - window.start)
        gain = (ratio * clock - centre_hz) / vin
        # a tenth of the nominal 250 MHz/V is no gain at all
        if abs(gain) < 25e6:
            raise MeasurementError(
                f"the input does not move the VCO: {gain / 1e6:.1f} MHz/V at {1e3 * vin:.0f} mV")
        figures["kv_from_centre_mhz_per_v"] = gain / 1e6
    return figures


def _print(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    import argparse
    import os
    import sys
    from pathlib import Path

    parser = argparse.ArgumentParser(prog="python3 -m wacringadc.measure")
    parser.add_argument("figure", choices=["adc_dc", "adc_sine", "startup"])
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--vin", type=float, default=None, help="default: $SIGNOFF_VIN")
    parser.add_argument("--search", help="file with the trim search's 'code' and 'centre_hz'")
    args = parser.parse_args(argv)

    # relative names are the run folder's when signoff runs the post script
    def resolve(name):
        path = Path(name)
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not path.is_absolute() and not path.exists() and run_folder:
            path = Path(run_folder) / path
        return path

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        parser.error("no supply voltage: give --vdd or set SIGNOFF_VDD")

    try:
        if args.figure == "startup":
            wave = load(resolve(args.waveform), ["v(en)", "v(ckv)"])
            value, settled = startup_ns(wave["time"], wave["v(en)"], wave["v(ckv)"], vdd)
            if not settled:
                # a short record would give a bound small enough to look like a pass
                if value < MIN_BOUND_NS:
                    raise MeasurementError(
                        f"the ring has not settled, and {value:.1f} ns of record after "
                        f"EN is too short to bound its start-up")
                print("the ring has not settled by the end of the record, "
                      "so startup_ns is only a lower bound", file=sys.stderr)
            _print("startup_ns", value)
            vco_edges = edges(wave["time"], wave["v(ckv)"], vdd / 2)
            if settled:
                _print("final_mhz", 1e-6 / (vco_edges[-1] - vco_edges[-2]))
            return 0

        vin = args.vin
        if vin is None and "SIGNOFF_VIN" in os.environ:
            vin = float(os.environ["SIGNOFF_VIN"])
        centre = None
        if args.search:
            search = read_search(resolve(args.search))
            centre = search["centre_hz"]
            _print("code", search["code"])
            _print("centre_mhz", centre / 1e6)
        figures = converter(resolve(args.waveform), vdd, vin=vin, centre_hz=centre)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    return print_converter(figures, needs_density=args.figure == "adc_dc")


def print_converter(figures, needs_density):
    """Prints one run's converter figures; 1 where a density was needed and a slip
    left none."""
    import sys

    _print("cycle_slips", figures["cycle_slips"])
    _print("vco_ratio", figures["vco_ratio"])
    if "kv_from_centre_mhz_per_v" in figures:
        _print("kv_from_centre_mhz_per_v", figures["kv_from_centre_mhz_per_v"])
    _print("power_mw", figures["power_mw"])
    for name in ("lag_min_ns", "lag_max_ns", "lag_low_margin_ns", "lag_high_margin_ns"):
        _print(name, figures[name])
    if "density" in figures:
        _print("density", figures["density"])
        _print("density_error", figures["density_error"])
    elif needs_density:
        print(f"measurement failed: the window holds {figures['cycle_slips']} cycle slips, "
              "so it has no density", file=sys.stderr)
        return 1
    return 0


def read_search(path):
    """The 'name = value' lines that a deck's trim search leaves."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no trim search result")
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if _ and name.strip() in ("code", "centre_hz"):
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: unparsed line '{line}'") from None
    if set(found) != {"code", "centre_hz"}:
        raise MeasurementError(f"{path}: code or centre_hz missing")
    return found


if __name__ == "__main__":
    raise SystemExit(main())
