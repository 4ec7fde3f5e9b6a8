#!/usr/bin/env python3
"""Trim search on the VCO alone, with the converter decks' own search."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wacringadc.measure import read_search  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402

TARGET_HZ = 250e6
SEARCH = Path(__file__).resolve().parent / "trim_search.spice"
FIXTURE = Path(__file__).resolve().parent / "vco_fixture.spice"

DECK = """vco trim search
.include {header}
.include {netlist}
.include {fixture}

.save v(ckv) v(half)

.include {search}

* the ends of the DAC, so the span shows
.control
{span}
.endc

.end
"""

# Each end stops once its third rise after 16 ns is certain, for code 0 down
# to 62 MHz and code 31 down to 188 MHz.
SPAN_STOP = {0: "66n", 31: "32n"}

SPAN_TRIAL = """{alters}
tran 50p {stop}
let above = v(ckv) - v(half)
meas tran span_period trig above val=0 rise=1 td=16n targ above val=0 rise=3 td=16n
let spanf = 2 / span_period
echo "span: code {code} f $&spanf"
destroy all"""


def trim_alters(code, vdd):
    """The fixture's trim sources set to code, TRIM0 the least significant bit."""
    return "\n".join(f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1):.4g}" for bit in range(5))


def span_trials(vdd):
    return "\n\n".join(SPAN_TRIAL.format(alters=trim_alters(code, vdd), stop=stop, code=code)
                       for code, stop in SPAN_STOP.items())


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        fail(f"{missing} is not set")

    deck = run_dir / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, fixture=FIXTURE, search=SEARCH,
                                span=span_trials(vdd)))
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "trim.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see trim.log")

    # a failed measure or expression would leave a stale frequency behind
    for line in log.splitlines():
        if re.search(r"\bfailed\b|^Error|no such vector", line, re.IGNORECASE):
            fail(f"ngspice reported: {line.strip()}")

    number = r"([-+0-9.eE]+)"
    trials = re.findall(rf"^search: code {number} f {number}", log, re.MULTILINE)
    if len(trials) < 6:
        fail(f"incomplete search: {len(trials)} trials, see trim.log")
    measured = {round(float(code)): float(value) for code, value in trials}
    if not all(np.isfinite(value) and value > 0 for value in measured.values()):
        fail("a trial frequency is not a positive number")

    try:
        found = read_search(run_dir / "search.txt")
    except MeasurementError as error:
        fail(str(error))
    code = round(found["code"])
    centre = found["centre_hz"]

    ends = re.findall(rf"^span: code {number} f {number}", log, re.MULTILINE)
    span = {round(float(code)): float(value) for code, value in ends}
    if set(span) != {0, 31}:
        fail("the frequencies at codes 0 and 31 are missing, see trim.log")

    for trial_code, value in sorted(measured.items()):
        print(f"# code {trial_code}: {value / 1e6:.2f} MHz")
    print(f"f_code0_mhz = {span[0] / 1e6:.3f}")
    print(f"f_code31_mhz = {span[31] / 1e6:.3f}")
    print(f"centre_error_pct = {100 * (centre - TARGET_HZ) / TARGET_HZ:.3f}")
    print(f"code = {code}")
    neighbour = code + 1 if code + 1 in measured else code - 1
    if neighbour in measured:
        step = abs(measured[neighbour] - centre) / centre
        print(f"step_pct = {100 * step:.3f}")
    else:
        print("trim: no neighbouring code was measured, so no step", file=sys.stderr)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")


if __name__ == "__main__":
    main()
