#!/usr/bin/env python3
"""Loop model at one corner, with parameters from this corner's block runs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wacringadc import blocks, model  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402


def main():
    try:
        env = blocks.environment()
        values = blocks.parameters(env["run_dir"], env["header"], env["netlist"], env["corner"],
                                   env["vdd"], env["temp"])
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    path = env["run_dir"] / "params.json"
    blocks.write_parameters(path, values)

    ring = values["ring_noise"]
    shares = ring["group_share_1mhz"]
    print(f"# code {values['code']}, centre {values['centre_hz'] / 1e6:.2f} MHz")
    print(f"# ring L(1 MHz) from .noise {ring['l_1mhz_dbc_hz']:.1f} dBc/Hz, "
          f"power-and-swing formula {ring['cross_check_l_1mhz_dbc_hz']:.1f} dBc/Hz (estimates)")
    print(f"# ring at 1 MHz: stage {100 * ring['stage_share_1mhz']:.1f}%, swing "
          f"{100 * ring['swing_share_1mhz']:.1f}% (replica {100 * shares['replica']:.1f}%, "
          f"IREF and NB {100 * shares['iref_nb']:.1f}%, VL {100 * shares['vl_reference']:.1f}%, "
          f"base-current diode {100 * shares['base_diode']:.1f}%, "
          f"amplifier tail reference {100 * shares['tail_reference']:.1f}%)")
    print(f"# swing sources: {100 * ring['swing_whole_share_1mhz']:.1f}% of stage 1's "
          f"switched output noise at 1 MHz")
    print(f"ring_l_1mhz_dbc_hz = {ring['l_1mhz_dbc_hz']:.6g}")
    print(f"ring_stage_share_pct = {100 * ring['stage_share_1mhz']:.6g}")
    print(f"ring_shared_share_pct = {100 * ring['shared_share_1mhz']:.6g}")
    print(f"iff_ua_per_v = {1e6 * values['iff_a_per_v']:.6g}")
    print(f"c_int_pf = {1e12 * values['c_int_f']:.6g}")
    print(f"quantizer_offset_mv = {1e3 * values['quantizer_offset_v']:.6g}")
    print("# CPU s of the block runs: " + ", ".join(
        f"{name} {seconds:.1f}" for name, seconds in blocks.RUN_SECONDS.items()))
    sys.stdout.flush()
    status = model.main([str(path)])
    print(f"# {blocks.cpu_minutes():.1f} CPU minutes")
    return status


if __name__ == "__main__":
    sys.exit(main())
