#!/usr/bin/env python3
"""Bitstream density of the converter on transistors and of the model, at +50 mV."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wacringadc import blocks, model  # noqa: E402
from wacringadc.measure import converter, read_search  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402

VIN = 0.05
MODEL_PERIODS = 20000


def converter_deck(header, netlist):
    """The DC converter deck at VIN, its models and cells from signoff."""
    body = (ROOT / "benches" / "adc_dc.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT", str(ROOT))
    return (f"agreement converter at {VIN} V\n.include {header}\n.include {netlist}\n"
            f".param vin={VIN}\n{body}")


def main():
    try:
        env = blocks.environment()
        run_dir = env["run_dir"]
        blocks.run_ngspice(run_dir, "converter", converter_deck(env["header"], env["netlist"]))
        search = read_search(run_dir / "search.txt")
        figures = converter(run_dir / "converter.dat", env["vdd"], vin=VIN, centre_hz=search["centre_hz"])
        if "density" not in figures:
            raise MeasurementError(f"{figures['cycle_slips']} cycle slips on transistors, no density")

        # the model's tuning points at the code that the converter's own search found
        code = round(search["code"])
        values = blocks.parameters(run_dir, env["header"], env["netlist"], env["corner"],
                                   env["vdd"], env["temp"], code=code)
        blocks.write_parameters(run_dir / "params.json", values)
        predicted = model.density(model.read_params(run_dir / "params.json"), VIN, MODEL_PERIODS)
    except (MeasurementError, model.ParameterError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"# code {code}, transistors {figures['density']:.4f}, model {predicted:.4f}")
    print(f"density_transistors = {figures['density']:.6g}")
    print(f"density_model = {predicted:.6g}")
    print(f"density_delta = {abs(predicted - figures['density']):.6g}")
    print(f"# {blocks.cpu_minutes():.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
