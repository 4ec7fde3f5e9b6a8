"""VCO tuning curve: gain and the harmonics of a cubic fit at a given input amplitude."""

import numpy as np

from .waveform import MeasurementError

# at least this many DC points, spanning the test level both ways
MIN_POINTS = 7


def read_table(path):
    """The 'vin_v f_hz' table that the tuning deck writes, as two arrays."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no tuning table")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["vin_v", "f_hz"]:
        raise MeasurementError(f"{path}: header 'vin_v f_hz' missing")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        try:
            vin, frequency = (float(field) for field in fields)
        except ValueError:
            raise MeasurementError(f"{path}: unparsed line '{line}'") from None
        rows.append((vin, frequency))
    if not rows:
        raise MeasurementError(f"{path}: no points")
    vin, frequency = np.array(rows).T
    return vin, frequency


def harmonics(vin, frequency, amplitude):
    """KV and the second and third harmonics, in dBc, that a sine of `amplitude`
    volts peak meets on the cubic fit f = c0 + c1 v + c2 v^2 + c3 v^3."""
    vin = np.asarray(vin, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(vin) < MIN_POINTS:
        raise MeasurementError(f"{len(vin)} points, at least {MIN_POINTS} needed")
    if not np.all(np.isfinite(vin)):
        raise MeasurementError("an input is not a number")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError("a frequency is not a positive number")
    if vin.min() > -0.99 * amplitude or vin.max() < 0.99 * amplitude:
        raise MeasurementError(
            f"the points span {vin.min():.3f} to {vin.max():.3f} V, not +/-{amplitude} V")
    if len(np.unique(vin)) != len(vin):
        raise MeasurementError("an input appears twice")

    c0, c1, c2, c3 = np.polynomial.polynomial.polyfit(vin, frequency, 3)
    fundamental = c1 * amplitude + 0.75 * c3 * amplitude ** 3
    second = 0.5 * c2 * amplitude ** 2
    third = 0.25 * c3 * amplitude ** 3
    if fundamental == 0:
        raise MeasurementError("the input does not move the frequency")
    return {
        "kv_mhz_per_v": c1 / 1e6,
        "centre_mhz": c0 / 1e6,
        "hd2_dbc": 20 * np.log10(max(abs(second / fundamental), 1e-12)),
        "hd3_dbc": 20 * np.log10(max(abs(third / fundamental), 1e-12)),
    }


def main(argv=None):
    import argparse
    import os
    import sys
    from pathlib import Path

    parser = argparse.ArgumentParser(prog="python3 -m wacringadc.tuning")
    parser.add_argument("table")
    parser.add_argument("--amplitude", type=float, default=0.1, help="input peak, V")
    args = parser.parse_args(argv)

    path = Path(args.table)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and not path.exists() and run_folder:
        path = Path(run_folder) / path
    try:
        vin, frequency = read_table(path)
        figures = harmonics(vin, frequency, args.amplitude)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for value, point in zip(vin, frequency):
        print(f"# {1e3 * value:+.0f} mV: {point / 1e6:.3f} MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
