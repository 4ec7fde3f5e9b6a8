#!/usr/bin/env python3
"""Converter benches: the trim search on the VCO alone, then the whole converter at its code."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wacringadc import blocks, measure, model  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402

BENCHES = ROOT / "benches"
MODEL_PERIODS = 20000

DECKS = {"dc": "adc_dc.sp", "sine": "adc_sine.sp", "drift": "adc_sine.sp", "gain": "adc_gain.sp"}

# warm-up after calibration
DRIFT_KELVIN = 20


def parameter(name, default=None):
    """A row's `at` value or a review run's parameter, as signoff passes it."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        if default is None:
            raise MeasurementError(f"{key} is not set")
        return default
    try:
        return float(os.environ[key])
    except ValueError:
        raise MeasurementError(f"{key}: '{os.environ[key]}' is not a number") from None


def converter_deck(mode, header, netlist, code, params, temp=None):
    """A converter deck at a fixed code, with signoff's models and cells."""
    title, body = (BENCHES / DECKS[mode]).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines.append(f".param code={int(code)} " + " ".join(f"{name}={value:g}" for name, value in params.items()))
    # the header's .temp is the corner's, and the last .temp read is the one used
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/converter.py")
    parser.add_argument("mode", choices=sorted(DECKS))
    args = parser.parse_args(argv)

    try:
        env = blocks.environment()
        run_dir = env["run_dir"]
        header, netlist = env["header"], env["netlist"]

        # the DC bench also takes the model's tuning points at the found code
        if args.mode == "dc":
            curve = blocks.tuning(run_dir, header, netlist)
            code = curve["code"]
        else:
            code, _ = blocks.search(run_dir, header, netlist)
        centre = measure.read_search(run_dir / "search.txt")["centre_hz"]
        print(f"code = {code}")
        print(f"centre_mhz = {centre / 1e6:.6g}")

        # review runs move the code or the enable phase
        code += round(parameter("code_offset", 0.0))
        if not 0 <= code <= 31:
            raise MeasurementError(f"code {code} is outside the DAC")
        params = {"en_at": parameter("en_phase", 2e-9)}
        vin = None
        if args.mode == "dc":
            vin = params["vin"] = parameter("vin")
        temp = env["temp"] + DRIFT_KELVIN if args.mode == "drift" else None

        log = blocks.run_ngspice(run_dir, "converter",
                                 converter_deck(args.mode, header, netlist, code, params, temp))
        if args.mode == "gain":
            for name in ("kv_mhz_per_v", "kv_asym_pct"):
                print(f"{name} = {blocks.printed(log, name):.6g}")
            status = 0
        else:
            figures = measure.converter(run_dir / "converter.dat", env["vdd"], vin=vin, centre_hz=centre)
            status = measure.print_converter(figures, needs_density=args.mode == "dc")
            if status == 0 and args.mode == "dc":
                agreement(run_dir, env, curve, vin, figures["density"])
    except (MeasurementError, model.ParameterError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    print(f"# {blocks.cpu_minutes():.1f} CPU minutes")
    return status


def agreement(run_dir, env, curve, vin, transistors):
    """The model's density at the same input, from the tuning points at the
    searched code and the pump table alone."""
    pumps = blocks.pump_table(run_dir, env["header"], env["netlist"], env["vdd"])
    params = blocks.density_parameters(curve, pumps, env["corner"], env["vdd"])
    predicted = model.density(params, vin, MODEL_PERIODS)
    print(f"# density: transistors {transistors:.4f}, model {predicted:.4f}")
    print(f"density_model = {predicted:.6g}")
    print(f"density_delta = {abs(predicted - transistors):.6g}")


if __name__ == "__main__":
    sys.exit(main())
