#!/usr/bin/env python3
"""VCO frequency at every trim code at zero input, for the calibration bench's curves."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wacringadc import blocks  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402


def main():
    try:
        env = blocks.environment()
        found = blocks.code_sweep(env["run_dir"], env["header"], env["netlist"])
    except MeasurementError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    lines = [f"{env['corner']} {code} {value:.6e}" for code, value in sorted(found.items())]
    (env["run_dir"] / "sweep.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"# {line}")
    print(f"f_code0_mhz = {found[0] / 1e6:.4f}")
    print(f"f_code31_mhz = {found[31] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
