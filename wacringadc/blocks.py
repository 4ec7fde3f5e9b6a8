"""Block simulations that give the loop model its parameters at one corner."""

import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .measure import read_search
from .waveform import MeasurementError, edges

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CLOCK_HZ = 100e6
T_MC_S = 0.6e-9
NUMBER = r"([-+0-9.eE]+)"


def environment():
    """What signoff gives a command bench: run folder, header, netlist and corner."""
    try:
        return {
            "run_dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as missing:
        raise MeasurementError(f"{missing} is not set") from None


def cpu_minutes():
    """CPU time of this process and the simulations it ran."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


# CPU seconds of each ngspice run of this process, by deck name
RUN_SECONDS = {}


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(run_dir, name, deck):
    """Runs one deck in run_dir and returns its log. Any error fails."""
    run_dir = Path(run_dir)
    before = children_seconds()
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    # the decks' own includes name the project as $ROOT
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    RUN_SECONDS[name] = children_seconds() - before
    print(f"# {name}: {RUN_SECONDS[name]:.1f} CPU s", flush=True)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.search(r"\bfailed\b|^Error|no such vector|singular matrix", line, re.IGNORECASE):
            raise MeasurementError(f"{name}: ngspice reported '{line.strip()}'")
    return log


def printed(log, name):
    """The last value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"'{name}' was not printed")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasurementError(f"'{name}' is not a number")
    return value


def read_columns(path, count):
    """A wrdata file of `count` vectors as arrays (time, then each vector)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise MeasurementError(f"{path.name}: {data.shape[1]} columns, {2 * count} expected")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


# trim search and tuning curve on the VCO fixture

SEARCH_DECK = """trim search on the VCO alone
.include {header}
.include {netlist}
.include {fixture}

.save v(ckv) v(half)

.include {search}

.end
"""

# One run from enable for each input, because a step of the input takes over
# 100 ns to reach the frequency through the V-to-I, while a run from enable
# starts with the V-to-I at its own operating point. The count of periods is
# even, because CKV's period alternates by about 0.1 ns with the divider's
# modulus. Settle and count are set by the fit's third harmonic near -60 dBc:
# at the lowest input the frequency still drifts by about 50 kHz from 110 to
# 280 ns, and six periods read about 20 kHz of crossing noise. 30 ns and six
# periods gave HD3 -54.7 dBc, while 150 ns and 16 periods gave HD2 and HD3
# within 0.3 dB of a 400 ns settle (-52.8 and -61.3 dBc, extracted VCO, tt).
TUNING_LEVELS = (-0.1, -0.0667, -0.0333, 0.0, 0.0333, 0.0667, 0.1)
TUNING_SETTLE = 150e-9
TUNING_PERIODS = 16

TUNING_DECK = """model tuning curve
.include {header}
.include {netlist}
.include {fixture}

.save v(ckv) v(half) v(xdut.o1p) v(xdut.o1n)

.include {search}

.control
* Vectors made while an analysis's plot is current vanish with it, so those
* that outlive a run are made here first.
let level = 0
let lowest = 0
let stop = 0

* each input from enable, at the chosen code
foreach value {levels}
  let level = 1.0 + $value / 2
  alter vinp dc = $&level
  let level = 1.0 - $value / 2
  alter vinn dc = $&level

  * the stop allows for a slope of up to 400 MHz/V at every corner
  let lowest = bestf - 400e6 * abs($value)
  let stop = {settle} + {stop_periods} / lowest
  tran 50p $&stop
  let above = v(ckv) - v(half)
  meas tran tuning_period trig above val=0 rise=1 td={settle} targ above val=0 rise={last} td={settle}
  let frequency = {periods} / tuning_period
  echo "tuning: vin $value f $&frequency"
  if $value = 0
    let stage = v(xdut.o1p) - v(xdut.o1n)
    wrdata tuning_stage.dat stage
  end
  destroy all
end
.endc

.end
"""


def read_search_log(log, run_dir):
    """Chosen code and the frequency of every code tried, from a search's log,
    checked against the search.txt that the search wrote beside it."""
    trials = re.findall(r"^search: code (\S+) f (\S+)", log, re.MULTILINE)
    chosen = re.findall(r"^search: chosen code (\S+) f (\S+)", log, re.MULTILINE)
    # five approximation steps and at least one neighbour
    if len(trials) < 6 or len(chosen) != 1:
        raise MeasurementError(f"incomplete trim search, {len(trials)} steps and {len(chosen)} choices")
    found = {}
    try:
        for code, value in trials:
            frequency = float(value)
            if not math.isfinite(frequency) or frequency <= 0:
                raise MeasurementError(f"the search read {value} Hz at code {code}")
            found[round(float(code))] = frequency
        best = round(float(chosen[0][0]))
    except ValueError:
        raise MeasurementError("the search log holds an unparsed step") from None
    if best not in found:
        raise MeasurementError(f"the search chose code {best}, which it did not try")

    written = read_search(Path(run_dir) / "search.txt")
    if round(written["code"]) != best or not math.isclose(written["centre_hz"], found[best], rel_tol=1e-4):
        raise MeasurementError("search.txt does not hold the code that the log chose")
    return best, found


def search(run_dir, header, netlist):
    """The trim search at zero input on the VCO fixture alone: the chosen code
    and the frequency of every code tried. The search leaves search.txt."""
    deck = SEARCH_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "vco_fixture.spice",
                              search=BENCHES / "trim_search.spice")
    return read_search_log(run_ngspice(run_dir, "search", deck), run_dir)


def tuning(run_dir, header, netlist):
    """Frequency at each DC input at the searched code, and the slope of stage
    1's output where it crosses zero at zero input."""
    deck = TUNING_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "vco_fixture.spice",
                              search=BENCHES / "trim_search.spice", settle=TUNING_SETTLE,
                              periods=TUNING_PERIODS, last=TUNING_PERIODS + 1,
                              stop_periods=TUNING_PERIODS + 1.3,
                              levels=" ".join(f"{level:g}" for level in TUNING_LEVELS))
    log = run_ngspice(run_dir, "tuning", deck)
    chosen, trials = read_search_log(log, run_dir)

    rows = re.findall(rf"^tuning: vin {NUMBER} f {NUMBER}", log, re.MULTILINE)
    if len(rows) != len(TUNING_LEVELS):
        raise MeasurementError(f"tuning: {len(rows)} of {len(TUNING_LEVELS)} points")
    vin = [float(level) for level, _ in rows]
    frequency = [float(value) for _, value in rows]
    if not all(math.isfinite(value) and value > 0 for value in frequency):
        raise MeasurementError("tuning: a frequency is not a positive number")

    time, stage = read_columns(Path(run_dir) / "tuning_stage.dat", 1)
    slope = crossing_slope(time, stage, TUNING_SETTLE, time[-1])
    return {"code": chosen, "trials_hz": trials, "stage_slope_v_per_s": slope,
            "vin_v": vin, "f_hz": frequency}


def crossing_slope(time, signal, begin, end):
    """Mean |dV/dt| of a differential stage output where it crosses zero."""
    inside = (time[:-1] >= begin) & (time[1:] <= end)
    crossing = inside & (np.sign(signal[:-1]) != np.sign(signal[1:]))
    index = np.nonzero(crossing)[0]
    if len(index) < 4:
        raise MeasurementError("tuning: the stage output does not cross zero")
    rate = np.abs((signal[index + 1] - signal[index]) / (time[index + 1] - time[index]))
    return float(rate.mean())


# frequency at every trim code, for the calibration logic's curves

SWEEP_DECK = """model code sweep
.include {header}
.include {netlist}
.include {fixture}

.save v(ckv) v(half)

.control
let supply = @vdda[dc]
let level = 0
foreach trial {codes}
{alters}
  * 4.3 periods after 16 ns at the search's floor of 60 + 4.5 x code MHz
  let stop = 16e-9 + 4.3 / (60e6 + 4.5e6 * $trial)
  tran 50p $&stop
  let above = v(ckv) - v(half)
  meas tran sweep_period trig above val=0 rise=1 td=16n targ above val=0 rise=4 td=16n
  let sweepf = 3 / sweep_period
  echo "sweep: code $trial f $&sweepf"
  destroy all
end
.endc

.end
"""


def code_alters(code):
    """Control lines that set the trim sources to a code, TRIM0 the least
    significant bit, from the supply held in the vector `supply`."""
    lines = []
    for bit in range(5):
        lines.append(f"  let level = supply * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))")
        lines.append(f"  alter vtrim{bit} dc = $&level")
    return "\n".join(lines)


def code_sweep(run_dir, header, netlist, codes=range(32)):
    """VCO frequency at zero input for each trim code."""
    codes = list(codes)
    deck = SWEEP_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "vco_fixture.spice",
                             codes=" ".join(str(code) for code in codes), alters=code_alters("$trial"))
    log = run_ngspice(run_dir, "sweep", deck)
    found = {round(float(code)): float(value)
             for code, value in re.findall(rf"^sweep: code {NUMBER} f {NUMBER}", log, re.MULTILINE)}
    if sorted(found) != sorted(codes):
        raise MeasurementError(f"code sweep: {len(found)} of {len(codes)} codes measured")
    return found


# input-path fixture: pump table, path noise and the ring's noise in one run

FIXTURE_DECK = """model {title}
.include {header}
.include {netlist}
.include {fixture}

* stage 1's input, held at the ring's bias points by the ring section
Vforce xo.o3p xo.o3n dc 0

.control
* Vectors made while an analysis's plot is current vanish with it, so levels
* are kept as variables.
{sections}
.endc

.end
"""

# pump currents into VINT in each switch state, IFF, C and the leak

PUMP_SECTION = """* VINT's levels about VREF
op
let level = v(vref) - 0.3
set vint0 = "$&level"
let level = v(vref)
set vint1 = "$&level"
let level = v(vref) + 0.3
set vint2 = "$&level"
print level
destroy all

* switch states: UP then BIT, each low or high
{states}

* IFF: both pumps low, VINT at VREF, +-25 mV a side in
alter vup dc = 0
alter vupb dc = {vdd}
alter vbit dc = 0
alter vbitb dc = {vdd}
alter vint dc = $vint1
alter vdp dc = 0.025
op
let iff = i(vint)
set iff_plus = "$&iff"
destroy all
alter vdp dc = -0.025
op
let iff_gain = (i(vint) - $iff_plus) / -0.1
print iff_gain
destroy all

* integrator capacitance at VREF, from its admittance at 1 MHz
alter vdp dc = 0
alter @vdp[acmag] = 0
alter @vint[acmag] = 1
ac lin 1 1meg 1meg
let c_int = abs(imag(i(vint))) / (2 * pi * 1e6)
print c_int
destroy all
alter @vint[acmag] = 0
alter @vdp[acmag] = 1
alter vint dc = 0.95
"""

PUMP_STATE = """alter vup dc = {up_level}
alter vupb dc = {upb_level}
alter vbit dc = {bit_level}
alter vbitb dc = {bitb_level}
alter vint dc = $vint{point}
op
let pump = i(vint)
echo "pump: up {up} bit {bit} vint $vint{point} i $&pump"
destroy all
"""


def pump_states(vdd):
    lines = []
    for up in (0, 1):
        for bit in (0, 1):
            for point in range(3):
                lines.append(PUMP_STATE.format(up=up, bit=bit, point=point, up_level=up * vdd,
                                               upb_level=(1 - up) * vdd, bit_level=bit * vdd,
                                               bitb_level=(1 - bit) * vdd))
    return "\n".join(lines)


def pump_section(vdd):
    return PUMP_SECTION.format(states=pump_states(vdd), vdd=vdd)


def fixture_deck(title, header, netlist, sections):
    return FIXTURE_DECK.format(title=title, header=header, netlist=netlist,
                               fixture=BENCHES / "input_path.spice", sections="\n".join(sections))


def read_pumps(log):
    rows = re.findall(rf"^pump: up {NUMBER} bit {NUMBER} vint {NUMBER} i {NUMBER}", log, re.MULTILINE)
    if len(rows) != 12:
        raise MeasurementError(f"pump table: {len(rows)} of 12 points")
    table = {}
    levels = []
    for up, bit, vint, current in rows:
        key = f"up{round(float(up))}_bit{round(float(bit))}"
        table.setdefault(key, []).append(float(current))
        if key == "up0_bit0":
            levels.append(float(vint))
    return {
        "vref_v": levels[1],
        "vint_v": levels,
        "pump_a": table,
        "iff_a_per_v": printed(log, "iff_gain"),
        "iff_offset_a": 0.0,
        "c_int_f": printed(log, "c_int"),
    }


def pump_table(run_dir, header, netlist, vdd):
    """Current into VINT at VREF and VREF +- 0.3 V in the four switch states,
    with the real V-to-I's IFF at zero input; IFF's gain; the capacitance."""
    log = run_ngspice(run_dir, "pump", fixture_deck("pump table", header, netlist, [pump_section(vdd)]))
    return read_pumps(log)


# input-referred noise of the path from the input to the summing node

PATH_SECTION = """* input-referred noise at the summing node
noise v(iv) vdp dec 10 100 1meg
setplot noise1
wrdata path_noise.dat inoise_spectrum
destroy all
"""


def read_path_noise(run_dir):
    """One-sided PSD of the differential input noise that has the summing
    node's noise. The deck drives half the input, so the PSD is 4 times its own."""
    frequency, density = read_columns(Path(run_dir) / "path_noise.dat", 1)
    if len(frequency) < 20 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("path noise: spectrum missing or not positive")
    return {"f_hz": frequency.tolist(), "psd_v2_per_hz": (4 * density ** 2).tolist()}


# the ring's own noise: stage 1 with the ring broken at its input, and the
# swing's noise from the replica loop's sources

# the crossing's bias points, and stage 1 fully switched for the swing
RING_CROSSING = (-0.06, 0.0, 0.06)
RING_SWITCHED = 0.75

RING_CROSSING_POINT = """alter vforce dc = {point}
noise v(xo.o1p, xo.o1n) vdp dec 10 1k 1g
setplot noise1
wrdata ring_stage_{point}.dat onoise_spectrum
destroy all
"""

RING_SECTION = """* the ring running: EN high at the chosen code, stage 1's input held
alter ven dc = {vdd}
{trim}
alter @vdp[acmag] = 0
{crossing}
* stage 1 switched: swing, supply and every device's noise at the swing
alter vforce dc = {switched}
op
let ring_supply = -i(vdda) - i(vddv)
let swing = v(xo.o1p) - v(xo.o1n)
echo "ring: swing $&swing supply $&ring_supply"
destroy all
noise v(xo.o1p, xo.o1n) vdp dec 10 1k 1g 1
setplot noise1
set filetype = binary
write ring_swing.raw
destroy all
"""


def trim_alters(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return "\n".join(f"alter vt{bit} dc = {vdd * value:.4g}" for bit, value in enumerate(bits))


def ring_section(code, vdd):
    crossing = "\n".join(RING_CROSSING_POINT.format(point=f"{point:g}") for point in RING_CROSSING)
    return RING_SECTION.format(vdd=vdd, trim=trim_alters(code, vdd), crossing=crossing,
                               switched=RING_SWITCHED)


def read_raw(path):
    """Names and real columns of a binary ngspice raw file of one plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", header, re.MULTILINE)
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
    if not (flags and count and points) or "complex" in flags.group(1):
        raise MeasurementError(f"{path.name}: unreadable header")
    count, points = int(count.group(1)), int(points.group(1))
    start = header.find("\nVariables:\n")
    if start < 0:
        raise MeasurementError(f"{path.name}: no list of variables")
    listing = header[start + len("\nVariables:\n"):].split("\n")
    names = [line.split()[1] for line in listing if len(line.split()) >= 3]
    values = np.frombuffer(data[marker + len("Binary:\n"):], dtype="<f8")
    if len(names) != count or values.size != count * points:
        raise MeasurementError(f"{path.name}: {len(names)} names and {values.size} values "
                               f"for {count} vectors of {points} points")
    return names, values.reshape(points, count)


# The swing's sources, by the nets their terminals touch. The same rules serve
# the schematic and the extracted netlist, where the VCO's devices are
# renumbered and only their nets keep names. Nets named net_* carry no name in
# the extraction (a DAC unit's inner nodes), so a device there takes the group
# of the device it shares that net with.
REPLICA_NETS = {"vrep", "crep", "mrep", "trep", "am", "at"}
SHARED_NETS = (("vl_reference", {"vl", "swn", "swg", "swd"}), ("tail_reference", {"pl", "spn"}),
               ("base_diode", {"bd", "sbd", "sbn"}))
PATH_NETS = {"iv"}


def subckt_devices(netlist, name):
    """Instance name and its nets for every device line of one subcircuit."""
    lines = []
    inside = False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name
            continue
        if inside and lowered.startswith(".ends"):
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not lines:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    # capacitors make no noise
    devices = {}
    for line in lines:
        tokens = [token for token in line.split("$")[0].split() if "=" not in token]
        if tokens[0][0].lower() in "xmr" and len(tokens) >= 3 and "cap" not in tokens[-1].lower():
            devices[tokens[0].lower()] = {net.lower() for net in tokens[1:-1]}
    return devices


def swing_groups(devices):
    """Group of each device of the VCO that feeds the swing: the replica's own
    (loads, replica tail and swing amplifier), or one of the shared references."""
    groups = {}
    for device, nets in devices.items():
        if nets & REPLICA_NETS or any(net.startswith("xrt_") for net in nets):
            groups[device] = "replica"
        elif nets & PATH_NETS:
            groups[device] = None
        else:
            groups[device] = next((group for group, names in SHARED_NETS if nets & names), None)

    inner = {}
    for device, nets in devices.items():
        for net in nets:
            if net.startswith("net_"):
                inner.setdefault(net, set()).add(device)
    changed = True
    while changed:
        changed = False
        for members in inner.values():
            found = {groups[device] for device in members} - {None}
            if len(found) == 1:
                group = found.pop()
                for device in members:
                    if groups[device] is None:
                        groups[device] = group
                        changed = True
    return {device: group for device, group in groups.items() if group}


def device_totals(names):
    """Columns of the per-device totals in a noise plot, by instance path.

    ngspice writes a device's total under onoise.<kind>.<path> (MOS) or
    onoise_<kind>.<path> (resistors inside subcircuits), and its parts under the
    same name with a suffix after a dot or an underscore (.id, _thermal and so
    on). A top-level device's total is onoise_<name>.
    """
    noise = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(noise)
    totals = {}
    for name in noise:
        if any(name.rpartition(mark)[0] in known for mark in (".", "_")):
            continue
        kind, dot, path = name[len("onoise") + 1:].partition(".")
        if not kind:
            raise MeasurementError(f"unexpected noise vector {name}")
        totals[name] = (path if dot else kind).lower().split(".")
    return totals


def swing_noise(run_dir, netlist):
    """PSD of the swing (V^2/Hz) from each group of sources, and the stage's
    own devices' share of the whole output noise at 1 MHz for the record."""
    names, columns = read_raw(Path(run_dir) / "ring_swing.raw")
    frequency = columns[:, names.index("frequency")]
    whole = columns[:, names.index("onoise_spectrum")] ** 2
    groups = swing_groups(subckt_devices(netlist, "vco"))
    spectra = {"replica": np.zeros(len(frequency)), "iref_nb": np.zeros(len(frequency))}
    spectra.update({group: np.zeros(len(frequency)) for group, _ in SHARED_NETS})
    matched = set()
    for name, path in device_totals(names).items():
        group = None
        if path[0] == "xb":
            group = "iref_nb"
        elif path[0] == "xo" and len(path) >= 2:
            group = groups.get(path[1])
            if group:
                matched.add(path[1])
        if group:
            spectra[group] += columns[:, names.index(name)] ** 2
    missing = sorted(set(groups) - matched)
    if missing:
        raise MeasurementError(f"ring noise: no noise vector for {', '.join(missing[:5])}")
    if not np.all(spectra["replica"] > 0) or not np.all(spectra["iref_nb"] > 0):
        raise MeasurementError("ring noise: the replica or the bias block gave no noise")
    return frequency, spectra, whole


def ring_noise(run_dir, netlist, log, vdd, centre_hz, slope_v_per_s, temp_c):
    """Frequency-noise PSD of the ring from .noise of stage 1 at three bias
    points of its input, and of the swing, with the transient's slope at the
    crossing.

    Each zero crossing of a stage output is moved by the node's noise voltage
    over its slope, var(t) = v_n^2 / slope^2, with v_n^2 the node's whole
    .noise integral at the bias points inside the transition. Six independent
    crossings a period give var(T), and white frequency noise S_f = 2 f0^3 var(T).
    The stage's own flicker is left out, because a symmetric differential stage
    turns little of it into phase noise.

    The swing's noise is the sum of the contributions, at stage 1's switched
    output, of the replica loop's own sources and of the references it shares
    with the rest of the converter. f goes as 1/VSW, so that noise reaches the
    frequency with its whole spectrum. The path's sources, which reach VBP
    through IV, are left out: the replica holds the swing against IV, and the
    path's noise is counted at the input.
    """
    run_dir = Path(run_dir)
    rows = re.findall(rf"^ring: swing {NUMBER} supply {NUMBER}", log, re.MULTILINE)
    if len(rows) != 1:
        raise MeasurementError("ring noise: no swing at the switched point")
    swing = abs(float(rows[0][0]))
    ring_power = vdd * float(rows[0][1])

    node_var = []
    for point in RING_CROSSING:
        frequency, noise = read_columns(run_dir / f"ring_stage_{point:g}.dat", 1)
        if len(frequency) < 20 or not np.all(np.isfinite(noise)) or np.any(noise <= 0):
            raise MeasurementError(f"ring noise: bad spectrum at {point} V")
        node_var.append(float(np.trapezoid(noise ** 2, frequency)))
    crossing_var = np.mean(node_var) / slope_v_per_s ** 2
    period_var = 6 * crossing_var
    stage_white = 2 * centre_hz ** 3 * period_var

    swing_frequency, spectra, whole = swing_noise(run_dir, netlist)
    if not np.allclose(swing_frequency, frequency, rtol=1e-6):
        raise MeasurementError("ring noise: the stage and swing spectra have other frequencies")
    sensitivity = (centre_hz / swing) ** 2
    shared = sensitivity * sum(spectra[group] for group in spectra if group != "replica")
    rest = stage_white + sensitivity * spectra["replica"]
    total = shared + rest

    keep = frequency <= 50e6
    at_1mhz = float(np.interp(1e6, frequency[keep], total[keep]))
    l_1mhz = 10 * np.log10(at_1mhz / (2 * 1e6 ** 2))

    def share(spectrum):
        return float(np.interp(1e6, frequency[keep], spectrum[keep]) / at_1mhz)

    # power-and-swing formula of a differential ring, for comparison only: eta = 1 and
    # V_char = 0.1 V, with P the VCO's and the bias block's supply
    boltzmann = 1.380649e-23
    kelvin = temp_c + 273.15
    characteristic = 0.1
    formula = 8 / 3 * 3 * boltzmann * kelvin / ring_power * swing / characteristic * (centre_hz / 1e6) ** 2
    return {
        "f_hz": frequency[keep].tolist(),
        "sf_hz2_per_hz": total[keep].tolist(),
        "shared_sf_hz2_per_hz": shared[keep].tolist(),
        "rest_sf_hz2_per_hz": rest[keep].tolist(),
        "l_1mhz_dbc_hz": float(l_1mhz),
        "cross_check_l_1mhz_dbc_hz": float(10 * np.log10(formula)),
        "stage_share_1mhz": stage_white / at_1mhz,
        "swing_share_1mhz": 1 - stage_white / at_1mhz,
        "shared_share_1mhz": share(shared),
        "group_share_1mhz": {group: share(sensitivity * spectrum) for group, spectrum in spectra.items()},
        "swing_whole_share_1mhz": float(np.interp(1e6, frequency, sum(spectra.values()))
                                        / np.interp(1e6, frequency, whole)),
        "period_jitter_ps": float(1e12 * math.sqrt(period_var)),
        "swing_v": swing,
        "ring_power_w": float(ring_power),
    }


# quantizer offset, from a slow ramp of VINT through VREF

QUANTIZER_DECK = """model quantizer offset
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref 0 iref 10u
Xbias iref nb pb vdda 0 bias

* VINT ramps from 16 mV below VDDA/2 to 16 mV above over 24 clock periods.
* VREF comes from the charge pump's divider and capacitor, as at the top level.
* EN low clamps VINT to VREF, and VREF then takes about 50 ns to return, so
* VINT waits at VDDA/2 until the clamp has let go. A mismatch sample's offset
* reached beyond +1.6 mV. The pump's switches follow UP and BIT, with IFF's
* inputs idle.
Vint vint 0 PWL(0 {{vdd/2}} 15n {{vdd/2}} 16n {{vdd/2-16m}} 20n {{vdd/2-16m}} 260n {{vdd/2+16m}})
Xcp up upb bit bitb ifp ifn en nb pb vint vref vdda 0 chargepump
Iifp 0 ifp 0
Iifn 0 ifn 0

* clock buffered by the divider, as in the converter
Vclk clk_src 0 PULSE(0 {{vdd}} 2n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vckv ckv_src 0 PULSE(0 {{vdd}} 2.5n 50p 50p 1.95n 4n)
Rckv ckv_src ckv 50
Ven en_src 0 PULSE(0 {{vdd}} 5n 100p 100p 1u 2u)
Ren en_src en 1k
Xdiv ckv bit bitb clk en up upb clki vddd 0 divider
Xq vint vref clki en bit bitb dout nb vdda vddd 0 quantizer

* the top level's wire loads
Cbit bit 0 22f
Cbitb bitb 0 22f
Cup up 0 15f
Cupb upb 0 15f
Cvref vref 0 10f
Cclki clki 0 15f
Cdout dout 0 10f

.save v(clki) v(bit) v(vint) v(vref)

.control
tran 50p 270n
wrdata quantizer.dat v(clki) v(bit) v(vint) v(vref)
.endc

.end
"""


def quantizer_offset(run_dir, header, netlist, vdd):
    """VINT - VREF where the quantizer's decisions turn high on the ramp."""
    deck = QUANTIZER_DECK.format(header=header, netlist=netlist)
    run_ngspice(run_dir, "quantizer", deck)
    time, clock, bit, vint, vref = read_columns(Path(run_dir) / "quantizer.dat", 4)
    clock_edges = edges(time, clock, vdd / 2, rising=True)
    clock_edges = clock_edges[clock_edges > 25e-9]
    if len(clock_edges) < 10:
        raise MeasurementError("quantizer: too few clock edges")
    decisions = np.interp(clock_edges + 5e-9, time, bit) > vdd / 2
    return ramp_threshold(clock_edges, decisions, time, vint - vref)


def ramp_threshold(clock_edges, decisions, time, difference):
    """The input halfway between the last edge that decided low and the first
    after which every decision is high."""
    if len(decisions) < 2 or decisions[0] or not decisions[-1]:
        raise MeasurementError("quantizer: the ramp does not cross the threshold")
    first_high = len(decisions) - int(np.argmin(decisions[::-1]))
    return float(np.interp(clock_edges[first_high - 1:first_high + 1], time, difference).mean())


def density_parameters(curve, pumps, corner, vdd):
    """The loop model's parameters for a DC density, from tuning() and
    pump_table(): no noise spectra and no quantizer offset."""
    return {
        "corner": corner, "clock_hz": CLOCK_HZ, "vdd_v": vdd,
        "code": curve["code"],
        "tuning": {"vin_v": list(curve["vin_v"]), "f_hz": list(curve["f_hz"])},
        "vint_v": list(pumps["vint_v"]),
        "pump_a": {key: list(values) for key, values in pumps["pump_a"].items()},
        "iff_a_per_v": pumps["iff_a_per_v"],
        "iff_offset_a": pumps["iff_offset_a"],
        "c_int_f": pumps["c_int_f"],
        "vref_v": pumps["vref_v"],
        "t_mc_s": T_MC_S,
    }


def parameters(run_dir, header, netlist, corner, vdd, temp_c):
    """Every model parameter of this corner, from its own block runs."""
    run_dir = Path(run_dir)
    curve = tuning(run_dir, header, netlist)
    sections = [pump_section(vdd), PATH_SECTION, ring_section(curve["code"], vdd)]
    log = run_ngspice(run_dir, "fixture", fixture_deck("pumps and noise", header, netlist, sections))
    pumps = read_pumps(log)
    path = read_path_noise(run_dir)
    offset = quantizer_offset(run_dir, header, netlist, vdd)
    centre = float(np.interp(0.0, curve["vin_v"], curve["f_hz"]))
    ring = ring_noise(run_dir, netlist, log, vdd, centre, curve["stage_slope_v_per_s"], temp_c)
    return {
        **density_parameters(curve, pumps, corner, vdd),
        "centre_hz": centre,
        "search_hz": {str(key): value for key, value in sorted(curve["trials_hz"].items())},
        "quantizer_offset_v": offset,
        "path_noise": path,
        "ring_noise": ring,
    }


def write_parameters(path, values):
    Path(path).write_text(json.dumps(values, indent=1) + "\n")
