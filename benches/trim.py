#!/usr/bin/env python3
"""Trim search on the VCO alone: successive approximation from code 16, then the nearest neighbour."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TARGET_HZ = 250e6
TRIAL_NS = 37
SETTLE_NS = 14

DECK = """vco trim search
.include {header}
.include {netlist}
.param code=16

* supplies and bias
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vhalf half 0 {{vdd/2}}
I1 0 iref 10u
Xbias iref nb pb vdda 0 bias

* v2i stand-in at zero input
Viv ivsupply 0 {{vdd}}
Iiv ivsupply iv 50u

* enable and code bits
* EN rises 1 ns into every trial, so each trial starts from the kick. An .ic on
* a ring node starts it too, but the first cycles then pull IV by 40 mV and the
* frequency takes 200 ns to settle.
Ven ensource 0 pulse(0 {{vdd}} 1n 100p 100p 1 2)
Ren ensource en 50
Vtrim0 trim0 0 {{vdd*(floor(code/1)-2*floor(code/2))}}
Vtrim1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vtrim2 trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vtrim3 trim3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vtrim4 trim4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}

Xdut iv trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load: the divider, converting at density 0 with its own clock
Vclk clksource 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
Rclk clksource clk 50
Vbit bit 0 0
Vbitb bitb 0 {{vdd}}
Xdivider ckv bit bitb clk en up upb clki vddd 0 divider

.save v(ckv) v(half)

.control
set num_threads=1

* Vectors die with their plot at every reset, so the search state is kept in
* shell variables and only the arithmetic goes through vectors.
* successive approximation from code 16
set setting = 0
set bit = 16
while $bit >= 1
  let sum = $setting + $bit
  set trial = "$&sum"
  alterparam code = $trial
  reset
  tran 50p {trial_ns}n
  let level = v(half)[0]
  meas tran span trig v(ckv) val=$&level rise=1 td={settle_ns}n targ v(ckv) val=$&level rise=3 td={settle_ns}n
  let frequency = 2 / span
  echo "trial $trial $&frequency"
  if frequency < {target}
    set setting = $trial
  end
  let half_bit = floor($bit / 2)
  set bit = "$&half_bit"
end

* the result and its neighbours
let first = max(0, $setting - 1)
let last = min(31, $setting + 1)
set neighbour = "$&first"
set last = "$&last"
while $neighbour <= $last
  alterparam code = $neighbour
  reset
  tran 50p {trial_ns}n
  let level = v(half)[0]
  meas tran span trig v(ckv) val=$&level rise=1 td={settle_ns}n targ v(ckv) val=$&level rise=3 td={settle_ns}n
  let frequency = 2 / span
  echo "final $neighbour $&frequency"
  let next = $neighbour + 1
  set neighbour = "$&next"
end
echo "result $setting"
rusage time
.endc

.end
"""


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        fail(f"{missing} is not set")

    deck = run_dir / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, target=TARGET_HZ,
                                trial_ns=TRIAL_NS, settle_ns=SETTLE_NS))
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
    trials = re.findall(rf"^trial {number} {number}", log, re.MULTILINE)
    finals = re.findall(rf"^final {number} {number}", log, re.MULTILINE)
    searched = re.search(rf"^result {number}", log, re.MULTILINE)
    if len(trials) != 5 or not finals or searched is None:
        fail(f"incomplete search: {len(trials)} trials, {len(finals)} final codes, see trim.log")

    codes = np.array([round(float(code)) for code, _ in finals])
    frequencies = np.array([float(value) for _, value in finals])
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        fail("a final frequency is not a positive number")

    chosen = int(np.argmin(np.abs(frequencies - TARGET_HZ)))
    if len(codes) < 2:
        fail("only one code measured, no step")
    step = (frequencies[-1] - frequencies[0]) / (codes[-1] - codes[0])

    for code, value in trials:
        print(f"# trial code {round(float(code))}: {float(value) / 1e6:.2f} MHz")
    for code, value in zip(codes, frequencies):
        print(f"# final code {code}: {value / 1e6:.2f} MHz")
    print(f"centre_error_pct = {100 * (frequencies[chosen] - TARGET_HZ) / TARGET_HZ:.3f}")
    print(f"code = {codes[chosen]}")
    print(f"step_pct = {100 * step / frequencies[chosen]:.3f}")


if __name__ == "__main__":
    main()
