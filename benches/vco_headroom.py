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

# current chain: group, instance path inside the VCO, model, DAC bit (None: always on)
# The enable switches work in triode by design, so their VDS is printed and
# their drop is judged through the cascode below them, not by VDS - VDSAT.
DEVICES = [
    ("summing master", "xm01.xm", NLVT, None),
    ("base current", "xmbn", NFET, None),
    ("base current", "xmbd", PLVT, None),
    ("base current", "xmbo1", PLVT, None),
    ("base current", "xmbo2", PLVT, None),
    ("base current", "xmbo3", PLVT, None),
    ("tail cascode", "xk1", NLVT, None),
    ("tail cascode", "xk2", NLVT, None),
    ("tail cascode", "xk3", NLVT, None),
    ("tail cascode", "xrk", NLVT, None),
    ("enable switch", "xe1", NFET, None),
    ("enable switch", "xe2", NFET, None),
    ("enable switch", "xe3", NFET, None),
    ("enable switch", "xre", NFET, None),
    ("dac fixed", "xt1.xf01.xm", NLVT, None),
    ("dac fixed", "xt2.xf01.xm", NLVT, None),
    ("dac fixed", "xt3.xf01.xm", NLVT, None),
    ("dac fixed", "xrt.xf01.xm", NLVT, None),
    ("dac bit 0", "xt1.xb0u01.xm", NLVT, 0),
    ("dac bit 0", "xrt.xb0u01.xm", NLVT, 0),
    ("dac bit 1", "xt1.xb1u01.xm", NLVT, 1),
    ("dac bit 1", "xrt.xb1u01.xm", NLVT, 1),
    ("dac bit 2", "xt1.xb2u01.xm", NLVT, 2),
    ("dac bit 2", "xrt.xb2u01.xm", NLVT, 2),
    ("dac bit 3", "xt1.xb3u01.xm", NLVT, 3),
    ("dac bit 3", "xrt.xb3u01.xm", NLVT, 3),
    ("dac bit 4", "xt1.xb4u01.xm", NLVT, 4),
    ("dac bit 4", "xrt.xb4u01.xm", NLVT, 4),
    ("buffer tail", "xmxt", NFET, None),
    ("amplifier tail", "xmat", PLVT, None),
    ("amplifier pair", "xmap", PLVT, None),
    ("amplifier pair", "xman", PLVT, None),
    ("amplifier mirror", "xmad", NFET, None),
    ("amplifier mirror", "xmao", NFET, None),
]

SWITCHES = ("enable switch",)
SCHEMATIC = ["bias", "v2i", "vco", "divider"]
FIXED_CODES = (0, 31)
SETTLE_NS = 24

DECK = """vco headroom with the ring running
.include {header}
{schematic}
.include {fixture}

.save v(ckv) v(half)

.include {search}

.control
save v(ckv) v(half) {probes}
set searched = "$&best"
foreach code $searched {fixed}
  alterparam code = $code
  reset
  tran 50p 42n
  let above = v(ckv) - v(half)
{margins}
  wrdata headroom_{{$code}}.dat above {names}
  destroy all
end
.endc

.end
"""


def probe(path, model, quantity):
    return f"@m.xdut.{path}.m{model}[{quantity}]"


def deck_text(env):
    probes = []
    margins = []
    names = []
    for index, (_, path, model, _) in enumerate(DEVICES):
        vds, vdsat = probe(path, model, "vds"), probe(path, model, "vdsat")
        probes += [vds, vdsat]
        if DEVICES[index][0] in SWITCHES:
            margins.append(f"  let h{index} = {vds}")
        else:
            margins.append(f"  let h{index} = {vds} - {vdsat}")
        names.append(f"h{index}")
    schematic = "\n".join(f".include {ROOT / 'circuits' / cell}.spice" for cell in SCHEMATIC)
    return DECK.format(header=env["header"], schematic=schematic,
                       fixture=ROOT / "benches" / "vco_fixture.spice",
                       search=ROOT / "benches" / "trim_search.spice",
                       probes=" ".join(probes), fixed=" ".join(str(code) for code in FIXED_CODES),
                       margins="\n".join(margins), names=" ".join(names))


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
        blocks.run_ngspice(run_dir, "headroom", deck_text(env))
        code = round(read_search(run_dir / "search.txt")["code"])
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
