"""Block simulations that give the loop model its parameters at one corner."""

import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .waveform import MeasurementError, edges

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CLOCK_HZ = 100e6
TARGET_HZ = 250e6

# seven DC inputs over the test level, each its own run from enable, because the
# replica loop takes tens of ns to follow a step of IV
TUNING_LEVELS = (-0.1, -0.0667, -0.0333, 0.0, 0.0333, 0.0667, 0.1)
TUNING_PERIODS = 12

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


def run_ngspice(run_dir, name, deck):
    """Runs one deck in run_dir and returns its log. Any error fails."""
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    # the decks' own includes name the project as $ROOT
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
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


# VCO tuning curve at the code the decks' own search finds

TUNING_DECK = """model tuning curve
.include {header}
.include {netlist}
.include {fixture}

.save v(ckv) v(half) v(xdut.o1p) v(xdut.o1n)

{search}

.control
foreach value {levels}
  alterparam vin = $value
  reset
  tran 50p 95n
  let above = v(ckv) - v(half)
  meas tran tuning_period trig above val=0 rise=1 td=30n targ above val=0 rise={last} td=30n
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


def search_block(code):
    """The decks' own search, or a fixed code."""
    if code is None:
        return f".include {BENCHES / 'trim_search.spice'}"
    return f".control\nalterparam code = {int(code)}\n.endc"


def read_search_log(log, run_dir, code):
    trials = re.findall(rf"^search: code {NUMBER} f {NUMBER}", log, re.MULTILINE)
    found = {round(float(trial)): float(value) for trial, value in trials}
    if code is not None:
        return int(code), found
    path = Path(run_dir) / "search.txt"
    if not path.is_file():
        raise MeasurementError("the search wrote no search.txt")
    text = path.read_text()
    match = re.search(rf"code = {NUMBER}", text)
    if not match or len(trials) < 6:
        raise MeasurementError("incomplete trim search")
    return round(float(match.group(1))), found


def tuning(run_dir, header, netlist, code=None):
    """Frequency at each DC input at the searched or given code, and the
    slope of stage 1's output where it crosses zero at zero input."""
    deck = TUNING_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "vco_fixture.spice",
                              search=search_block(code), periods=TUNING_PERIODS,
                              last=TUNING_PERIODS + 1,
                              levels=" ".join(f"{level:g}" for level in TUNING_LEVELS))
    log = run_ngspice(run_dir, "tuning", deck)
    chosen, trials = read_search_log(log, run_dir, code)

    rows = re.findall(rf"^tuning: vin {NUMBER} f {NUMBER}", log, re.MULTILINE)
    if len(rows) != len(TUNING_LEVELS):
        raise MeasurementError(f"tuning: {len(rows)} of {len(TUNING_LEVELS)} points")
    vin = [float(level) for level, _ in rows]
    frequency = [float(value) for _, value in rows]
    if not all(math.isfinite(value) and value > 0 for value in frequency):
        raise MeasurementError("tuning: a frequency is not a positive number")

    time, stage = read_columns(Path(run_dir) / "tuning_stage.dat", 1)
    slope = crossing_slope(time, stage, 30e-9, time[-1])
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
foreach trial {codes}
  alterparam code = $trial
  reset
  tran 50p 48n
  let above = v(ckv) - v(half)
  meas tran sweep_period trig above val=0 rise=1 td=16n targ above val=0 rise=4 td=16n
  let sweepf = 3 / sweep_period
  echo "sweep: code $trial f $&sweepf"
  destroy all
end
.endc

.end
"""


def code_sweep(run_dir, header, netlist, codes=range(32)):
    """VCO frequency at zero input for each trim code."""
    codes = list(codes)
    deck = SWEEP_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "vco_fixture.spice",
                             codes=" ".join(str(code) for code in codes))
    log = run_ngspice(run_dir, "sweep", deck)
    found = {round(float(code)): float(value)
             for code, value in re.findall(rf"^sweep: code {NUMBER} f {NUMBER}", log, re.MULTILINE)}
    if sorted(found) != sorted(codes):
        raise MeasurementError(f"code sweep: {len(found)} of {len(codes)} codes measured")
    return found


# pump currents into VINT in each switch state, IFF, C and the leak

PUMP_DECK = """model pump table
.include {header}
.include {netlist}
.include {fixture}

.control
* Vectors made before an analysis vanish with its plot, so levels are kept as variables.
op
let level = v(vref) - 0.3
set vint0 = "$&level"
let level = v(vref)
set vint1 = "$&level"
let level = v(vref) + 0.3
set vint2 = "$&level"
print level

* switch states: UP then BIT, each low or high
{states}

* IFF: both pumps low, VINT at VREF, +-50 mV in
alter vup dc = 0
alter vupb dc = {vdd}
alter vbit dc = 0
alter vbitb dc = {vdd}
alter vint dc = $vint1
alter vdp dc = 0.025
op
let iff = i(vint)
set iff_plus = "$&iff"
alter vdp dc = -0.025
op
let iff_gain = (i(vint) - $iff_plus) / -0.1
print iff_gain

* integrator capacitance at VREF, from its admittance at 1 MHz
alter vdp dc = 0
alter @vdp[acmag] = 0
alter @vint[acmag] = 1
ac lin 1 1meg 1meg
let c_int = abs(imag(i(vint))) / (2 * pi * 1e6)
print c_int
.endc

.end
"""

PUMP_STATE = """alter vup dc = {up_level}
alter vupb dc = {upb_level}
alter vbit dc = {bit_level}
alter vbitb dc = {bitb_level}
alter vint dc = $vint{point}
op
let pump = i(vint)
echo "pump: up {up} bit {bit} vint $vint{point} i $&pump"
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


def pump_table(run_dir, header, netlist, vdd):
    """Current into VINT at VREF and VREF +- 0.3 V in the four switch states,
    with the real V-to-I's IFF at zero input; IFF's gain; the capacitance."""
    deck = PUMP_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "input_path.spice",
                            states=pump_states(vdd), vdd=vdd)
    log = run_ngspice(run_dir, "pump", deck)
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


# input-referred noise of the path from the input to the summing node

PATH_NOISE_DECK = """model path noise
.include {header}
.include {netlist}
.include {fixture}

.control
op
noise v(iv) vdp dec 10 100 1meg 1
setplot noise1
wrdata path_noise.dat inoise_spectrum
.endc

.end
"""


def path_noise(run_dir, header, netlist):
    """One-sided PSD of the differential input noise that has the summing
    node's noise. The deck drives half the input, so the PSD is 4 times its own."""
    deck = PATH_NOISE_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "input_path.spice")
    run_ngspice(run_dir, "path_noise", deck)
    frequency, density = read_columns(Path(run_dir) / "path_noise.dat", 1)
    if len(frequency) < 20 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("path noise: spectrum missing or not positive")
    return {"f_hz": frequency.tolist(), "psd_v2_per_hz": (4 * density ** 2).tolist()}


# quantizer offset, from a slow ramp of VINT through VREF

QUANTIZER_DECK = """model quantizer offset
.include {header}
.include {netlist}

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref 0 iref 10u
Xbias iref nb pb vdda 0 bias

* VINT ramps 4 mV either side of VREF over 40 clock periods
Vref vref_src 0 {{vdd/2}}
Rref vref_src vref 1k
Cref vref 0 1p
Vint vint_src 0 PWL(0 {{vdd/2-4m}} 20n {{vdd/2-4m}} 420n {{vdd/2+4m}})
Rint vint_src vint 1k
Cint vint 0 2p

* clock buffered by the divider, as in the converter
Vclk clk_src 0 PULSE(0 {{vdd}} 2n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vckv ckv_src 0 PULSE(0 {{vdd}} 2.5n 50p 50p 1.95n 4n)
Rckv ckv_src ckv 50
Ven en_src 0 PULSE(0 {{vdd}} 5n 100p 100p 1u 2u)
Ren en_src en 1k
Xdiv ckv bit bitb clk en up upb clki vddd 0 divider
Xq vint vref clki en bit bitb dout nb vdda vddd 0 quantizer
Cbit bit 0 22f
Cbitb bitb 0 22f
Cdout dout 0 10f

.save v(clki) v(bit) v(vint) v(vref)

.control
tran 50p 430n
wrdata quantizer.dat v(clki) v(bit) v(vint) v(vref)
.endc

.end
"""


def quantizer_offset(run_dir, header, netlist, vdd):
    """VINT - VREF at the first clock edge after which every decision is high."""
    deck = QUANTIZER_DECK.format(header=header, netlist=netlist)
    run_ngspice(run_dir, "quantizer", deck)
    time, clock, bit, vint, vref = read_columns(Path(run_dir) / "quantizer.dat", 4)
    clock_edges = edges(time, clock, vdd / 2, rising=True)
    clock_edges = clock_edges[clock_edges > 25e-9]
    if len(clock_edges) < 30:
        raise MeasurementError("quantizer: too few clock edges")
    decisions = np.interp(clock_edges + 5e-9, time, bit) > vdd / 2
    if decisions[0] or not decisions[-1]:
        raise MeasurementError("quantizer: the ramp does not cross the threshold")
    first_high = len(decisions) - np.argmin(decisions[::-1])
    at = clock_edges[first_high]
    return float(np.interp(at, time, vint) - np.interp(at, time, vref))


# the ring's own noise, from .noise of stage 1 with the ring broken at its input

RING_POINTS = (-0.75, -0.06, 0.0, 0.06, 0.75)

RING_POINT = """alter vforce dc = {point}
op
let ring_supply = -i(vdda) - i(vddv)
let swing = v(xo.o1p) - v(xo.o1n)
echo "ring: point {point} swing $&swing supply $&ring_supply"
destroy all
noise v(xo.o1p, xo.o1n) vdp dec 10 1k 1g 1
setplot noise1
wrdata ring_stage_{point}.dat onoise_spectrum
destroy all
"""

RING_DECK = """model ring noise
.include {header}
.include {netlist}
.include {fixture}

* stage 1's input held at each bias point of the cycle, so the ring has a DC state
Vforce xo.o3p xo.o3n dc 0
* test current into VBP, for the swing's sensitivity
Ib 0 xo.vbp dc 0 ac 0

.control
alter ven dc = {vdd}
{trim}
alter @vdp[acmag] = 0
{points}
* VBP: its noise with the replica loop closed, and the swing's sensitivity to it
alter vforce dc = 0.75
destroy all
noise v(xo.vbp) vdp dec 10 1k 1g 1
setplot noise1
wrdata ring_vbp.dat onoise_spectrum
destroy all
alter @ib[acmag] = 1
ac lin 1 1k 1k
let swing_per_vbp = abs((v(xo.o1p) - v(xo.o1n)) / v(xo.vbp))
print swing_per_vbp
.endc

.end
"""


def trim_alters(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return "\n".join(f"alter vt{bit} dc = {vdd * value:.4g}" for bit, value in enumerate(bits))


def ring_noise(run_dir, header, netlist, code, vdd, centre_hz, slope_v_per_s, temp_c):
    """Frequency-noise PSD of the ring from .noise of stage 1 at five bias points
    of its input, and of VBP, with the transient's slope at the crossing.

    Each zero crossing of a stage output is moved by the node's noise voltage
    over its slope, var(t) = v_n^2 / slope^2, with v_n^2 the node's whole
    .noise integral at the bias points inside the transition. Six independent
    crossings a period give var(T), and white frequency noise S_f = 2 f0^3 var(T).
    The stage's own flicker is left out, because a symmetric differential stage
    turns little of it into phase noise. VBP sets the swing, and f goes as
    1/VSW, so VBP's noise reaches the frequency with its whole spectrum.
    """
    run_dir = Path(run_dir)
    deck = RING_DECK.format(header=header, netlist=netlist, fixture=BENCHES / "input_path.spice",
                            trim=trim_alters(code, vdd), vdd=vdd,
                            points="\n".join(RING_POINT.format(point=f"{point:g}") for point in RING_POINTS))
    log = run_ngspice(run_dir, "ring", deck)
    rows = re.findall(rf"^ring: point {NUMBER} swing {NUMBER} supply {NUMBER}", log, re.MULTILINE)
    if len(rows) != len(RING_POINTS):
        raise MeasurementError(f"ring noise: {len(rows)} of {len(RING_POINTS)} bias points")
    swing = abs(float(rows[-1][1]))
    ring_power = vdd * float(rows[-1][2])

    node_var = []
    for point in RING_POINTS:
        frequency, noise = read_columns(run_dir / f"ring_stage_{point:g}.dat", 1)
        if len(frequency) < 20 or not np.all(np.isfinite(noise)) or np.any(noise <= 0):
            raise MeasurementError(f"ring noise: bad spectrum at {point} V")
        node_var.append(float(np.trapezoid(noise ** 2, frequency)))
    middle = [index for index, point in enumerate(RING_POINTS) if abs(point) < 0.5]
    crossing_var = np.mean([node_var[index] for index in middle]) / slope_v_per_s ** 2
    period_var = 6 * crossing_var
    stage_white = 2 * centre_hz ** 3 * period_var
    stage_sf = np.full(len(frequency), stage_white)

    vbp_frequency, vbp_noise = read_columns(run_dir / "ring_vbp.dat", 1)
    sensitivity = centre_hz / swing * printed(log, "swing_per_vbp")
    replica_sf = sensitivity ** 2 * np.interp(frequency, vbp_frequency, vbp_noise ** 2)

    keep = frequency <= 50e6
    total = (stage_sf + replica_sf)[keep]
    l_1mhz = 10 * np.log10(np.interp(1e6, frequency[keep], total) / (2 * 1e6 ** 2))

    # power-and-swing formula of a differential ring, for comparison only: eta = 1 and
    # V_char = 0.1 V, with P the VCO's and the bias block's supply
    boltzmann = 1.380649e-23
    kelvin = temp_c + 273.15
    characteristic = 0.1
    formula = 8 / 3 * 3 * boltzmann * kelvin / ring_power * swing / characteristic * (centre_hz / 1e6) ** 2
    return {
        "f_hz": frequency[keep].tolist(),
        "sf_hz2_per_hz": total.tolist(),
        "l_1mhz_dbc_hz": float(l_1mhz),
        "cross_check_l_1mhz_dbc_hz": float(10 * np.log10(formula)),
        "stage_share_1mhz": float(stage_white / np.interp(1e6, frequency[keep], total)),
        "period_jitter_ps": float(1e12 * math.sqrt(period_var)),
        "swing_v": swing,
        "ring_power_w": float(ring_power),
    }


def parameters(run_dir, header, netlist, corner, vdd, temp_c, code=None):
    """Every model parameter of this corner, from its own block runs."""
    run_dir = Path(run_dir)
    curve = tuning(run_dir, header, netlist, code)
    pumps = pump_table(run_dir, header, netlist, vdd)
    offset = quantizer_offset(run_dir, header, netlist, vdd)
    path = path_noise(run_dir, header, netlist)
    centre = float(np.interp(0.0, curve["vin_v"], curve["f_hz"]))
    ring = ring_noise(run_dir, header, netlist, curve["code"], vdd, centre,
                      curve["stage_slope_v_per_s"], temp_c)
    return {
        "corner": corner, "clock_hz": CLOCK_HZ, "vdd_v": vdd,
        "code": curve["code"], "centre_hz": centre,
        "search_hz": {str(key): value for key, value in sorted(curve["trials_hz"].items())},
        "tuning": {"vin_v": curve["vin_v"], "f_hz": curve["f_hz"]},
        **pumps,
        "quantizer_offset_v": offset,
        "t_mc_s": 0.6e-9,
        "path_noise": path,
        "ring_noise": ring,
    }


def write_parameters(path, values):
    Path(path).write_text(json.dumps(values, indent=1) + "\n")
