#!/usr/bin/env python3
"""VCO headroom with the ring running, on the schematic, at the searched code and at codes 0 and 31."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wacringadc import blocks  # noqa: E402
from wacringadc.measure import read_search  # noqa: E402
from wacringadc.waveform import MeasurementError  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"

STAGES = ("xt1", "xt2", "xt3", "xrt")

# current chain: group, instance path inside the VCO, model, DAC bit (None: always on)
DEVICES = (
    [("summing master", f"xm{part}.xm", NLVT, None) for part in range(1, 5)]
    + [("base current", "xmbn", NFET, None)]
    + [("base current", name, PLVT, None) for name in ("xmbd", "xmbo1", "xmbo2", "xmbo3")]
    + [("tail cascode", name, NLVT, None) for name in ("xk1", "xk2", "xk3", "xrk")]
    + [("enable switch", name, NFET, None) for name in ("xe1", "xe2", "xe3", "xre")]
    + [("dac fixed", f"{dac}.xf{half}.xm", NLVT, None) for dac in STAGES for half in (1, 2)]
    + [(f"dac bit {bit}", f"{dac}.xb{bit}u01.xm", NLVT, bit) for bit in range(5) for dac in STAGES]
    + [("bit switch", f"{dac}.xs{bit}", NFET, bit) for bit in range(5) for dac in STAGES]
    + [("buffer tail", "xmxt", NLVT, None)]
    + [("amplifier tail", "xmat", PLVT, None)]
    + [("amplifier pair", name, PLVT, None) for name in ("xmap", "xman")]
    + [("amplifier mirror", name, NFET, None) for name in ("xmad", "xmao")]
)

# The enable and bit switches work in triode by design. Their VDS is printed,
# and their drop is judged through the devices below them.
SWITCHES = ("enable switch", "bit switch")
FIXED_CODES = (0, 31)
SETTLE_NS = 24

# Each record ends three ring periods after settling. Code 0 runs near 118 MHz
# at tt, so codes below 8 get the longer record.
STOP_LOW_NS = 64
STOP_DEFAULT_NS = 42

# The probes need the VCO schematic's instance names, while the extraction
# renumbers its devices. The bench therefore lists the other cells, which come
# through the netlist, and takes the VCO from its schematic.
DECK = """vco headroom with the ring running
.include {header}
.include {netlist}
.include {schematic}
.include {fixture}

.save v(ckv) v(half)

.include {search}

.control
save v(ckv) v(half) {probes}
set searched = "$&best"
foreach code $searched {fixed}
  let value = $code
  let bit0 = value - 2 * floor(value / 2)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit3 = floor(value / 8) - 2 * floor(value / 16)
  let bit4 = floor(value / 16) - 2 * floor(value / 32)
  let level0 = {vdd} * bit0
  let level1 = {vdd} * bit1
  let level2 = {vdd} * bit2
  let level3 = {vdd} * bit3
  let level4 = {vdd} * bit4
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  set stop = {stop_default}n
  if value < 8
    set stop = {stop_low}n
  end
  tran 50p $stop
  let above = v(ckv) - v(half)
{margins}
  wrdata headroom_{{$code}}.dat above {names}
  destroy all
end
echo "searched code = $searched"
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
"""


def probe(path, model, quantity):
    return f"@m.xdut.{path}.m{model}[{quantity}]"


def deck_text(env):
    probes = []
    margins = []
    names = []
    for index, (group, path, model, _) in enumerate(DEVICES):
        vds, vdsat = probe(path, model, "vds"), probe(path, model, "vdsat")
        probes += [vds, vdsat]
        if group in SWITCHES:
            margins.append(f"  let h{index} = {vds}")
        else:
            margins.append(f"  let h{index} = {vds} - {vdsat}")
        names.append(f"h{index}")
    return DECK.format(header=env["header"], netlist=env["netlist"],
                       schematic=ROOT / "circuits" / "vco.spice",
                       fixture=ROOT / "benches" / "vco_fixture.spice",
                       search=ROOT / "benches" / "trim_search.spice",
                       probes=" ".join(probes), fixed=" ".join(str(code) for code in FIXED_CODES),
                       vdd=f"{env['vdd']:g}", stop_default=STOP_DEFAULT_NS,
                       stop_low=STOP_LOW_NS, margins="\n".join(margins), names=" ".join(names))


def margins_at(run_dir, code):
    """Least VDS - VDSAT of each device over two ring periods after settling,
    and the largest VDS of each switch."""
    columns = blocks.read_columns(Path(run_dir) / f"headroom_{code}.dat", 1 + len(DEVICES))
    time, above, values = columns[0], columns[1], columns[2:]
    rising = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0) & (time[1:] > SETTLE_NS * 1e-9))
    if len(rising) < 3:
        raise MeasurementError(f"code {code}: the ring gave {len(rising)} edges after {SETTLE_NS} ns")
    window = (time >= time[rising[0]]) & (time <= time[rising[2] + 1])
    least = {}
    for (group, path, _, bit), value in zip(DEVICES, values):
        if bit is not None and not (code >> bit) & 1:
            continue
        if not np.all(np.isfinite(value[window])):
            raise MeasurementError(f"code {code}: {path} has no finite VDS - VDSAT")
        if group in SWITCHES:
            least[path] = (group, 1000 * float(np.max(value[window])))
        else:
            least[path] = (group, 1000 * float(np.min(value[window])))
    period_ns = 1e9 * (time[rising[2]] - time[rising[0]]) / 2
    return least, period_ns


def main():
    try:
        env = blocks.environment()
        run_dir = env["run_dir"]
        log = blocks.run_ngspice(run_dir, "headroom", deck_text(env))
        code = round(read_search(run_dir / "search.txt")["code"])
        if round(blocks.printed(log, "searched code")) != code:
            raise MeasurementError("the deck's searched code differs from search.txt")
        results = {trial: margins_at(run_dir, trial) for trial in (code, *FIXED_CODES)}
    except MeasurementError as error:
        print(f"vco_headroom: {error}", file=sys.stderr)
        return 1

    print(f"# searched code {code}")
    overall = None
    for trial, (least, period_ns) in results.items():
        print(f"# code {trial}: ring period {period_ns:.3f} ns")
        groups = {}
        drops = {}
        for path, (group, margin) in least.items():
            print(f"#   {group:16s} {path:16s} {margin:8.1f} mV")
            if group in SWITCHES:
                drops[group] = max(margin, drops.get(group, margin))
            else:
                groups[group] = min(margin, groups.get(group, margin))
        for group, margin in groups.items():
            name = group.replace(" ", "_")
            print(f"{name}_code{trial}_mv = {margin:.2f}")
        for group, drop in drops.items():
            name = group.replace(" ", "_")
            print(f"{name}_vds_code{trial}_mv = {drop:.2f}")
        worst = min(groups.values())
        print(f"margin_code{trial}_mv = {worst:.2f}")
        overall = worst if overall is None else min(overall, worst)
    print(f"margin_mv = {overall:.2f}")
    print(f"# {blocks.cpu_minutes():.2f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
