# ============================================================================
# model_bench.py  Block runs, parameter fit and transistor check of the model
# ============================================================================

"""Command bench of the channel model.

Runs the blocks in ngspice at signoff's corner, fits the model's parameters
to them, writes parameters.json, and compares the model's charge gain with a
transistor run of the chain. Every deck includes signoff's header and cell
netlist, so the discriminator is simulated from its extracted layout where
signoff gives it so.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from arosh import model
from arosh.enc import integrate_density
from arosh.wrdata import MeasurementError, read_table

# Charges of the CSA block run and of the chain run, fC
CSA_CHARGES_FC   = (5, 20, 50, 100)
CSA_ARRIVALS_NS  = (100, 1600, 3100, 5100)
CHAIN_CHARGES_FC = (5, 10, 20, 50, 100)
CHAIN_SPACING_NS = 700
CHAIN_FIRST_NS   = 100

# Shaper step run, one step a microsecond
SHAPER_FIRST_NS = 100
SHAPER_STEP_NS  = 1000
SHAPER_EDGE_NS  = 3

# Comparator overdrives of the delay run, V
OVERDRIVES_V   = (0.005, 0.01, 0.02, 0.05, 0.1, 0.3, 0.8)
DELAY_CYCLE_NS = 100

# Detector of the benches, and the second one of the noise runs
DETECTOR_F        = 30e-12
NOISE_DETECTORS_F = (DETECTOR_F, 100e-12)

# Fit bands
CSA_BAND_HZ    = (5e6, 5e7)
STAGE1_BAND_HZ = (1e5, 1e8)
STAGE2_BAND_HZ = (2e6, 5e7)
SERVO_BAND_HZ  = (1e4, 2e6)
NOISE_BAND_HZ  = (1e4, 2e8)

# Sequencer defaults of arosh_seq
SEQUENCER = {"clock_hz": 100e6, "cfg_fast": 200, "cfg_settle": 100, "cfg_lockout": 10,
             "sync_cycles": 2, "rearm_cycles": 4}

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open", re.I | re.M)


class BenchError(MeasurementError):
    """A block run that failed or gave data the fit cannot use."""


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class Runner:
    """Writes decks into the run folder and runs each in ngspice, one thread."""

    def __init__(self, folder, root, header, netlist):
        self.folder = Path(folder)
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=self.root))

    def include(self, relative):
        return f".include {self.root / relative}"

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}: model block run\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        with open(self.folder / f"{name}.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        found = ERROR.search(text)
        if code != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {code}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {name}.log")
        return text

    def table(self, name):
        return read_table(self.folder / name)

    def complex_table(self, name):
        return read_complex(self.folder / name)


def read_complex(path):
    """Columns of a wrdata file of an AC run: the frequency and complex signals."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    names = lines[0].split() if lines else []
    if len(lines) < 3 or len(names) < 3 or len(names) % 2 == 0:
        raise BenchError(f"{path}: not a table of frequency and complex columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows that do not match the header")
    columns = {"frequency": data[:, 0]}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1]:
            raise BenchError(f"{path}: column {names[index]} has no imaginary part")
        columns[names[index]] = data[:, index] + 1j * data[:, index + 1]
    return columns


def echoed(text, name):
    """A 'name = number' line of a log."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"the log holds no value of {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{name} = {match.group(1)} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Netlist facts
# ----------------------------------------------------------------------------

def subckt_devices(text, subckt):
    """Device lines of one subcircuit as (name, nodes, model, parameters)."""
    joined = re.sub(r"\n\+", " ", text)
    devices, inside = [], False
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside and words[0][0] in "xX":
            positional = [word for word in words if "=" not in word]
            parameters = {}
            for word in words:
                key, equals, value = word.partition("=")
                if equals:
                    parameters[key.lower()] = value
            devices.append((words[0].lower(), [node.lower() for node in positional[1:-1]],
                            positional[-1].lower(), parameters))
    if not devices:
        raise BenchError(f"no devices of {subckt} in the netlist")
    return devices


def device_line(text, subckt, name):
    """The instance line of one device, with its model and geometry."""
    for device, nodes, model_name, parameters in subckt_devices(text, subckt):
        if device == name.lower():
            geometry = " ".join(f"{key}={value}" for key, value in parameters.items())
            return model_name, geometry
    raise BenchError(f"{subckt} has no device {name}")


def mismatch_coefficients(header_text):
    """Threshold mismatch coefficients of the kit, V um, by device model."""
    coefficients = {}
    for path in re.findall(r"^\.include\s+(\S*models_global\.spice)", header_text, re.M):
        for name, value in re.findall(r"sw_mm_vth0_(\w+)\s*=\s*([-+0-9.eE]+)", Path(path).read_text()):
            coefficients[name.lower()] = float(value)
    if not coefficients:
        raise BenchError("the header names no kit file with threshold mismatch coefficients")
    return coefficients


COMPARATOR_NODES = {"x1", "x2", "dm"}
SWITCH_GATES = {"shift", "shiftb", "signb", "pd", "pdb", "trim0", "trim1", "trim2", "trim3", "trim4"}


def comparator_devices(text):
    """The input pair and the devices that load its drains, with their areas."""
    pair, loads = [], []
    for name, nodes, model_name, parameters in subckt_devices(text, "arosh_disc"):
        if "fet" not in model_name or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        try:
            area = float(parameters["w"]) * float(parameters["l"]) * float(parameters.get("m", parameters.get("mult", 1)))
        except (KeyError, ValueError):
            raise BenchError(f"arosh_disc device {name} has no w and l") from None
        entry = {"name": name, "model": model_name, "area_um2": area, "gate": gate}
        if gate in ("inp", "inn"):
            pair.append(entry)
        elif (drain in COMPARATOR_NODES or source in COMPARATOR_NODES) and gate not in SWITCH_GATES:
            loads.append(entry)
    if not any(device["gate"] == "inp" for device in pair) or not any(device["gate"] == "inn" for device in pair):
        raise BenchError("arosh_disc has no input pair on INP and INN")
    return pair, loads


def gm_vector(device):
    return f"@m.xdisc.{device['name']}.m{device['model']}[gm]"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Reference diodes that stand for the blocks a run leaves out
BIAS_LOADS = {
    "ib_csa": "XLCSA  ib_csa  ib_csa  vdd vdd sky130_fd_pr__pfet_01v8     w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58",
    "ib_shp": "XLSHP  ib_shp  ib_shp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6",
    "ib_disc": "XLDISC ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58",
}

SUPPLY = """Vdd   vdd 0 {vdd}
Vlow  low 0 0
Xbias vdd 0 low ib_csa ib_shp ib_disc arosh_bias
Cwire_ib_csa  ib_csa  0 20f
Cwire_ib_shp  ib_shp  0 20f
Cwire_ib_disc ib_disc 0 20f
"""

WRITE = """set wr_singlescale
set wr_vecnames
"""

# The comparator's loads in the channel: latch, HIT gate and DISC buffer
COMPARATOR_LOAD = """xlatch vdd {out} 0 0 vdd vdd held sky130_fd_sc_hd__dlxtn_1
xand   {out} held vdd 0 0 vdd vdd hit sky130_fd_sc_hd__and3_1
xbuf   {out} 0 0 vdd vdd disc sky130_fd_sc_hd__buf_2
Cwire_disc_raw {out} 0 10f
"""


def capacitor_deck(runner):
    csa = runner.netlist.read_text(errors="replace")
    shaper = (runner.root / "cells/arosh_shaper.spice").read_text(errors="replace")
    feedback = device_line(csa, "arosh_csa_core", "xcf")
    coupling = device_line(shaper, "arosh_shaper_core", "xcin")
    return f"""
Vf  f 0 dc 0 ac 1
XCF f 0 {feedback[0]} {feedback[1]}
Vi  i 0 dc 0 ac 1
XCI i 0 {coupling[0]} {coupling[1]}
.control
ac lin 1 1meg 1meg
let feedback_f = -imag(i(vf)) / (2 * pi * 1e6)
let input_f = -imag(i(vi)) / (2 * pi * 1e6)
echo "feedback_f = $&feedback_f"
echo "input_f = $&input_f"
.endc
"""


def csa_deck(runner, input_capacitor):
    charges = "\n".join(f"xq{index} anode arosh_charge charge_fc={charge} arrival_ns={arrival}"
                        for index, (charge, arrival) in enumerate(zip(CSA_CHARGES_FC, CSA_ARRIVALS_NS)))
    stop_us = (CSA_ARRIVALS_NS[-1] + 2400) / 1000
    return f"""{runner.include("benches/detector.spice")}
.options noinit
{SUPPLY}{BIAS_LOADS["ib_shp"]}
{BIAS_LOADS["ib_disc"]}

* The shaper's input capacitor and its summing node, held at op-amp 1's
* reference, load the output, and the pole-zero copy sinks into the same node.
xdetector anode in arosh_detector
Iac anode 0 dc 0 ac 1
{charges}
xcsa vdd 0 low ib_csa in cso low pz arosh_csa
XCin cso sj {input_capacitor[0]} {input_capacitor[1]}
Vsj  sj  0 {{0.465*vdd}}
Vpz  pz  0 {{0.465*vdd}}
Cwire_cso cso 0 30f
Cwire_pz  pz  0 10f
.control
save v(cso) v(in) i(vpz)
ac dec 10 100 1G
{WRITE}wrdata csa_ac.txt v(cso) v(in)
tran 0.5n {stop_us}u 0 2n
wrdata csa_wave.txt v(cso) i(vpz)
.endc
"""


def shaper_deck(runner, amplitudes_v, rest_v):
    points = [(0.0, rest_v)]
    level = rest_v
    for index, amplitude in enumerate(amplitudes_v):
        start = (SHAPER_FIRST_NS + index * SHAPER_STEP_NS) * 1e-9
        points.append((start, level))
        level += amplitude
        points.append((start + SHAPER_EDGE_NS * 1e-9, level))
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop_us = (SHAPER_FIRST_NS + len(amplitudes_v) * SHAPER_STEP_NS) / 1000
    return f"""{runner.include("cells/arosh_shaper.spice")}
.options noinit
{SUPPLY}{BIAS_LOADS["ib_csa"]}

* CSO from a source at the CSA's rest through a noiseless 100 Ohm
Vcso csos 0 dc {rest_v:.6g} ac 1 pwl({pwl})
Rcso csos cso 100 noisy=0
Cwire_cso cso 0 30f
Cwire_pz  pz  0 10f
Cwire_sho sho 0 30f
xshaper vdd 0 low ib_shp cso pz sho low low baseline arosh_shaper
Vthr thr 0 1.2
xdisc vdd 0 low ib_disc sho thr low low low low low low raw arosh_disc
{COMPARATOR_LOAD.format(out="raw")}
.control
set sqrnoise
noise v(sho) vcso dec 10 1k 1G 1
setplot noise1
{WRITE}wrdata shaper_noise.txt inoise_spectrum
ac dec 20 10k 1G
wrdata shaper_ac.txt v(cso) v(xshaper.o1) v(sho)
save v(sho) v(xshaper.o1)
tran 0.5n {stop_us}u 0 2n
wrdata shaper_wave.txt v(sho) v(xshaper.o1)
.endc
"""


def chain_deck(runner):
    charges = "\n".join(f"xq{index} anode arosh_charge charge_fc={charge} arrival_ns={CHAIN_FIRST_NS + index * CHAIN_SPACING_NS}"
                        for index, charge in enumerate(CHAIN_CHARGES_FC))
    stop_us = (CHAIN_FIRST_NS + len(CHAIN_CHARGES_FC) * CHAIN_SPACING_NS) / 1000
    second = NOISE_DETECTORS_F[1]
    return f"""{runner.include("cells/arosh_shaper.spice")}
{runner.include("cells/arosh_channel.spice")}
{runner.include("benches/detector.spice")}
.options noinit
Vdd  vdd 0 {{vdd}}
Vlow low 0 0
Vthr thr 0 1.2

* Iinj is the noise input alone; the charges come from the arosh_charge pulses.
xdetector anode in arosh_detector
Iinj anode 0 dc 0 ac 1
{charges}

* FAST, SHIFT and GATE held low, THR above every pulse
xch vdd 0 low in thr baseline low low low low low low low low low disc hit arosh_channel

.control
set sqrnoise
noise v(xch.sho) Iinj dec 10 1k 1G 1
setplot noise1
{WRITE}wrdata chain_noise_30p.txt inoise_spectrum onoise_spectrum
alter c.xdetector.cdetector = {second:.6g}
noise v(xch.sho) Iinj dec 10 1k 1G 1
setplot noise3
wrdata chain_noise_100p.txt inoise_spectrum
alter c.xdetector.cdetector = 30p
save v(xch.sho)
tran 0.5n {stop_us}u 0 2n
wrdata chain_wave.txt v(xch.sho)
.endc
"""


COMPARATOR_BENCH = """{supply}
Vinp inps 0 {{0.195*vdd}}
Vstep inpx inps {step}
Rinp inpx inp 100
Cwire_inp inp 0 30f
Vinn inns 0 {inn}
Rinn inns inn 1k
Vshift shift 0 {shift}
xdisc vdd 0 low ib_disc inp inn shift low low low low low raw arosh_disc
{load}
"""


def trip_deck(devices):
    # INN about INP: ramp through the upper trip, back through the lower one,
    # fire again, raise SHIFT, and ramp up through the lifted lower trip.
    inn = ("pwl(0 {b+0.06} 0.2u {b+0.06} 2.6u {b-0.06} 5u {b+0.06} 5.5u {b-0.15} "
           "5.8u {b-0.15} 10u {b+0.06})").replace("{b", "{0.195*vdd")
    shift = "pwl(0 0 5.6u 0 5.61u {vdd})"
    gms = " ".join(gm_vector(device) for device in devices)
    return COMPARATOR_BENCH.format(supply=SUPPLY + BIAS_LOADS["ib_csa"] + "\n" + BIAS_LOADS["ib_shp"],
                                   step="0", inn=inn, shift=shift, load=COMPARATOR_LOAD.format(out="raw")) + f"""
.control
save v(inp) v(inn) v(raw) v(shift) {gms}
tran 5n 10u 0 10n
{WRITE}wrdata trip_wave.txt v(inp) v(inn) v(raw) v(shift)
wrdata trip_gm.txt {gms}
.endc
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def delay_deck(upper_trip_v, vdd):
    base = 0.195 * vdd
    inn, step = [(0.0, base + 0.1)], [(0.0, 0.0)]
    for index, overdrive in enumerate(OVERDRIVES_V):
        start = (100 + index * DELAY_CYCLE_NS) * 1e-9
        inn += [(start, base + 0.1), (start + 1e-9, base - upper_trip_v + 0.02),
                (start + 89e-9, base - upper_trip_v + 0.02), (start + 90e-9, base + 0.1)]
        step += [(start + 40e-9, 0.0), (start + 40.5e-9, 0.02 + overdrive),
                 (start + 85e-9, 0.02 + overdrive), (start + 85.5e-9, 0.0)]
    stop_ns = 100 + len(OVERDRIVES_V) * DELAY_CYCLE_NS
    return COMPARATOR_BENCH.format(supply=SUPPLY + BIAS_LOADS["ib_csa"] + "\n" + BIAS_LOADS["ib_shp"],
                                   step=pwl(step), inn=pwl(inn), shift="0",
                                   load=COMPARATOR_LOAD.format(out="raw")) + f"""
.control
save v(raw) v(inpx) v(inps)
tran 0.05n {stop_ns}n 0 0.25n
{WRITE}wrdata delay_wave.txt v(raw)
.endc
"""


# ----------------------------------------------------------------------------
# CSA fit
# ----------------------------------------------------------------------------

def cumulative(time, values):
    return np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])


def baseline(time, signal, instant, before_s=20e-9):
    window = (time >= instant - before_s) & (time < instant - 1e-9)
    if window.sum() < 1:
        raise BenchError(f"no samples before {instant:.4g} s")
    return float(np.mean(signal[window]))


def csa_steps(time, cso, pz_current, arrivals_s, window_s=(15e-9, 1.4e-6)):
    """Step amplitude at each arrival and the pole-zero current per volt.

    The copy carries pole_zero_ratio times the reset current, so the output
    plus the copy's integrated charge over (ratio Cf) is the output the CSA
    would hold without its reset. A straight line of the output against that
    charge gives the step (intercept) and 1 / (ratio Cf) (slope).
    """
    amplitudes, slopes = [], []
    for instant in arrivals_s:
        rest = baseline(time, cso, instant)
        rest_current = baseline(time, pz_current, instant)
        charge = cumulative(time, pz_current - rest_current)
        charge -= np.interp(instant, time, charge)
        window = (time >= instant + window_s[0]) & (time <= instant + window_s[1])
        if window.sum() < 10:
            raise BenchError("too few samples in the CSA decay")
        fit = np.polyfit(charge[window], cso[window] - rest, 1)
        amplitudes.append(fit[1])
        slopes.append(-fit[0])
    amplitudes, slopes = np.array(amplitudes), np.array(slopes)
    if np.any(amplitudes <= 0) or np.any(slopes <= 0):
        raise BenchError("a CSA step or its pole-zero current has the wrong sign")
    return amplitudes, slopes


def segment_baseline(time, signal, arrivals_s):
    """The signal less the rest held before each arrival, from that arrival on."""
    rest = np.zeros_like(signal)
    for instant in arrivals_s:
        rest[time >= instant - 20e-9] = baseline(time, signal, instant)
    return signal - rest


def fit_swing(abscissa, values, order=2):
    """values = g abscissa (1 + c1 g abscissa + ...): g and the coefficients c."""
    abscissa = np.asarray(abscissa, dtype=float)
    values = np.asarray(values, dtype=float)
    if abscissa.size <= order:
        raise BenchError("too few points for the swing fit")
    unit = float(np.max(np.abs(abscissa)))
    design = np.column_stack([(abscissa / unit) ** (power + 1) for power in range(order + 1)])
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0] / unit ** np.arange(1, order + 2)
    gain = coefficients[0]
    if gain <= 0:
        raise BenchError("the swing fit has no positive gain")
    return float(gain), [float(coefficients[power] / gain ** (power + 1)) for power in range(1, order + 1)]


def fit_reset(time, cso, reset_current, knees_v, lags_s):
    """Reset limit, knee and lag that best turn the output into the reset current.

    For each lag and knee, the lagged tanh of the output is a shape whose
    best scale is the limit; the pair with the least squared error is kept.
    """
    knees_v = np.asarray(knees_v, dtype=float)
    drive = np.tanh(np.asarray(cso, dtype=float)[:, None] / knees_v[None, :])
    step = np.diff(time)
    best = None
    for lag in lags_s:
        decay = np.exp(-step / lag)
        lagged = np.empty_like(drive)
        lagged[0] = drive[0]
        for index in range(1, drive.shape[0]):
            lagged[index] = drive[index] + (lagged[index - 1] - drive[index]) * decay[index - 1]
        norm = np.sum(lagged * lagged, axis=0)
        limit = np.sum(lagged * reset_current[:, None], axis=0) / np.where(norm > 0, norm, np.inf)
        error = np.sum((lagged * limit[None, :] - reset_current[:, None]) ** 2, axis=0)
        choice = int(np.argmin(error))
        if best is None or error[choice] < best[0]:
            best = (float(error[choice]), float(limit[choice]), float(knees_v[choice]), float(lag))
    if best is None or best[1] <= 0:
        raise BenchError("the reset current could not be fitted")
    if best[2] in (knees_v[0], knees_v[-1]) or best[3] in (lags_s[0], lags_s[-1]):
        raise BenchError(f"the reset fit ends at the edge of its grid (knee {best[2]:.3g} V, lag {best[3]:.3g} s)")
    return best[1], best[2], best[3]


def fit_csa_ac(frequency, cso, inside, gain):
    """Open-loop gain at the lowest frequency, and the closed loop's rise.

    The amplifier's gain is -v(cso) / v(in) whatever drives IN. Above the
    reset's corner the output per input current is gain / s times
    (1 + b1 s) / (1 + a1 s + a2 s^2), with the charge gain of the step run,
    and r = s v / gain gives a1 s r + a2 s^2 r - b1 s = 1 - r, linear in
    a1, a2 and b1.
    """
    open_loop = float(np.abs(cso[0] / inside[0]))
    selected = band(frequency, CSA_BAND_HZ)
    s = 2j * math.pi * frequency[selected]
    rise = s * cso[selected] / gain
    design = np.column_stack([s * rise, s * s * rise, -s])
    target = 1 - rise
    stacked = np.vstack([design.real, design.imag])
    scale = np.linalg.norm(stacked, axis=0)
    a1, a2, b1 = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)[0] / scale
    if a1 <= 0 or a2 <= 0:
        raise BenchError("the CSA's closed loop is not a stable pole pair")
    w0 = 1 / math.sqrt(a2)
    return open_loop, w0 / (2 * math.pi), 1 / (w0 * a1), float(b1)


# ----------------------------------------------------------------------------
# Shaper fit
# ----------------------------------------------------------------------------

def band(frequency, limits):
    selected = (frequency >= limits[0]) & (frequency <= limits[1])
    if selected.sum() < 5:
        raise BenchError(f"fewer than five points between {limits[0]:.3g} and {limits[1]:.3g} Hz")
    return selected


def complex_fit(s, target, powers):
    """Real coefficients of sum c_k s^k that match a complex target, relative error."""
    design = np.column_stack([s ** power for power in powers]) / np.abs(target)[:, None]
    rhs = target / np.abs(target)
    stacked = np.vstack([design.real, design.imag])
    scale = np.linalg.norm(stacked, axis=0)
    coefficients = np.linalg.lstsq(stacked / scale, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0] / scale
    return dict(zip(powers, (float(value) for value in coefficients)))


def fit_stage1(frequency, response):
    """-G1 s tau1 / (1 + s tau1) times the op-amp's pole pair, from stage 1's
    response to CSO. -1 / H1 times s is a cubic whose smallest root is tau1."""
    selected = band(frequency, STAGE1_BAND_HZ)
    s = 2j * math.pi * frequency[selected]
    fit = complex_fit(s, -1 / response[selected], (-1, 0, 1, 2))
    roots = np.roots([fit[2], fit[1], fit[0], fit[-1]])
    dominant = int(np.argmin(np.abs(roots)))
    if abs(roots[dominant].imag) > 1e-6 * abs(roots[dominant]) or roots[dominant].real >= 0:
        raise BenchError(f"stage 1's dominant pole {roots[dominant]} is not real and stable")
    tau = -1 / roots[dominant].real
    others = np.delete(roots, dominant)
    if np.any(others.real >= 0):
        raise BenchError(f"stage 1's lag poles {others} are not stable")
    w0 = math.sqrt(abs(others[0] * others[1]))
    q = w0 / float(-(others[0] + others[1]).real)
    gain = 1 / (fit[-1] * tau)
    if gain <= 0:
        raise BenchError("stage 1 has no inverting gain")
    return {"stage1_gain": float(gain), "stage1_tau_s": float(tau),
            "stage1_lag_f0_hz": w0 / (2 * math.pi), "stage1_lag_q": q}


def fit_stage2(frequency, response):
    """-G2 w0^2 / ((s^2 + s w0 / Q + w0^2)(1 + s lag)) from SHO over stage 1."""
    selected = band(frequency, STAGE2_BAND_HZ)
    s = 2j * math.pi * frequency[selected]
    fit = complex_fit(s, -1 / response[selected], (0, 1, 2, 3))
    polynomial = [fit[3], fit[2], fit[1], fit[0]]
    roots = np.roots(polynomial)
    real = roots[np.abs(roots.imag) <= 1e-6 * np.abs(roots)]
    pair = roots[roots.imag > 1e-6 * np.abs(roots)]
    if real.size != 1 or pair.size != 1 or real[0].real >= 0 or pair[0].real >= 0:
        raise BenchError(f"stage 2 poles {roots} are not one real pole and a stable pair")
    w0 = abs(pair[0])
    q = w0 / (-2 * pair[0].real)
    gain = 1 / fit[0]
    if gain <= 0:
        raise BenchError("stage 2 has no inverting gain")
    return {"stage2_gain": float(gain), "stage2_f0_hz": float(w0 / (2 * math.pi)),
            "stage2_q": float(q), "stage2_lag_s": float(-1 / real[0].real)}


def servo_section(servo):
    w = 2 * math.pi * servo["servo_f0_hz"]
    return ([1.0, 2 * math.pi * servo["servo_zero_hz"], 0.0], [1.0, w / servo["servo_q"], w * w])


def fit_stage2_and_servo(frequency, response, rounds=3):
    """Stage 2 above the servo's band, then the servo below it, each fitted
    again with the other's share taken out."""
    stage2 = fit_stage2(frequency, response)
    servo = fit_servo(frequency, response, stage2)
    for _ in range(rounds - 1):
        stage2 = fit_stage2(frequency, response / model.section_response(2j * math.pi * frequency,
                                                                           [servo_section(servo)]))
        servo = fit_servo(frequency, response, stage2)
    return stage2, servo


def fit_servo(frequency, response, stage2):
    """s (s + wz) / (s^2 + s w0 / Q + w0^2): the servo's share of stage 2 at low frequency.

    The servo's integrator gives the high-pass, and its fast path a shelf
    that the zero wz ends. With r the measured over the ideal stage 2,
    d1 s + d0 - n1 s / r = s^2 (1 / r - 1) is linear in n1 = wz, d1 and d0.
    """
    selected = band(frequency, SERVO_BAND_HZ)
    s = 2j * math.pi * frequency[selected]
    ideal = -stage2["stage2_gain"] * model.section_response(
        s, [model.resonator(stage2["stage2_f0_hz"], stage2["stage2_q"]), model.low_pass(stage2["stage2_lag_s"])])
    inverse = ideal / response[selected]
    design = np.column_stack([s, np.ones_like(s), -s * inverse])
    target = s * s * (inverse - 1)
    weight = 1 / np.abs(s * s * inverse)
    stacked = np.vstack([(design * weight[:, None]).real, (design * weight[:, None]).imag])
    scale = np.linalg.norm(stacked, axis=0)
    d1, d0, n1 = np.linalg.lstsq(stacked / scale, np.concatenate([(target * weight).real, (target * weight).imag]),
                                 rcond=None)[0] / scale
    if d1 <= 0 or d0 <= 0 or n1 < 0:
        raise BenchError("the servo high-pass could not be fitted")
    w0 = math.sqrt(d0)
    return {"servo_zero_hz": float(n1 / (2 * math.pi)), "servo_f0_hz": float(w0 / (2 * math.pi)),
            "servo_q": float(w0 / d1)}


# ----------------------------------------------------------------------------
# Noise fit
# ----------------------------------------------------------------------------

def fit_density(frequency, density, powers, weight):
    """Coefficients c_k >= 0 of density = sum c_k / f^k, least squares with a
    weight a point. A term whose coefficient comes out negative is dropped and
    the rest fitted again."""
    kept = list(powers)
    while kept:
        design = np.column_stack([frequency ** -power for power in kept]) * weight[:, None]
        scale = np.linalg.norm(design, axis=0)
        coefficients = np.linalg.lstsq(design / scale, density * weight, rcond=None)[0] / scale
        if np.all(coefficients >= 0):
            found = dict(zip(kept, (float(value) for value in coefficients)))
            return {power: found.get(power, 0.0) for power in powers}
        kept.pop(int(np.argmin(coefficients)))
    raise BenchError("no noise term fits the density")


def fit_noise(frequency, input_noise, detectors_f, shaper_density, charge_gain, transfer_v2):
    """Series, flicker and parallel terms of the CSA, and the shaper's own.

    input_noise holds the chain's input-referred current density for each
    detector. Divided by (2 pi f)^2 it is a charge density. The shaper's
    share is its CSO density over the charge gain squared, fitted as
    w + k / f + p / f^2. What is left is the CSA's,
    (Cd + Ca)^2 (en^2 + Kf / f) + in^2 / (2 pi f)^2, whose white part
    grows with the detector and gives Ca. Each frequency weighs as much as
    it adds to the ENC, (2 pi f)^2 |T|^2 f on a logarithmic grid, where T is
    the chain's transfer from input current to SHO.
    """
    selected = band(frequency, NOISE_BAND_HZ)
    f = frequency[selected]
    weight = (2 * math.pi * f) ** 2 * transfer_v2[selected] * f
    shaper_charge = shaper_density[selected] / charge_gain ** 2
    shaper = fit_density(f, shaper_charge, (0, 1, 2), weight)
    fits = []
    for density in input_noise:
        charge = density[selected] / (2 * math.pi * f) ** 2 - shaper_charge
        fits.append(fit_density(f, charge, (0, 1, 2), weight))
    if min(fits[0][0], fits[1][0], shaper[0]) <= 0:
        raise BenchError("a white noise term is not positive")
    ratio = math.sqrt(fits[1][0] / fits[0][0])
    if ratio <= 1:
        raise BenchError("the series noise does not grow with the detector capacitance")
    amplifier = (detectors_f[1] - ratio * detectors_f[0]) / (ratio - 1)
    if amplifier <= 0:
        raise BenchError(f"negative amplifier capacitance {amplifier:.3g} F")
    total = detectors_f[0] + amplifier
    parallel = float(np.mean([fit[2] for fit in fits])) * (2 * math.pi) ** 2
    return {"series_v2_hz": fits[0][0] / total ** 2,
            "flicker_v2": fits[0][1] / total ** 2,
            "parallel_a2_hz": parallel,
            "amplifier_f": amplifier,
            "shaper_white_c2_hz": shaper[0],
            "shaper_flicker_c2": shaper[1],
            "shaper_parallel_c2hz": shaper[2]}


# ----------------------------------------------------------------------------
# Comparator fit
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Instants at which signal crosses level in one direction, interpolated."""
    above = signal >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        if bool(above[index + 1]) != rising:
            continue
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def trip_points(time, differential, out, shift, vdd):
    """Upper and lower trip, with SHIFT low, and the lower trip with SHIFT high."""
    rises = crossings(time, out, vdd / 2, True)
    falls = crossings(time, out, vdd / 2, False)
    shift_on = crossings(time, shift, vdd / 2, True)
    if not rises or not shift_on:
        raise BenchError("the comparator never fired, or SHIFT never rose")
    armed_falls = [t for t in falls if rises[0] < t < shift_on[0]]
    lifted_falls = [t for t in falls if t > shift_on[0]]
    if not armed_falls or not lifted_falls:
        raise BenchError("the comparator did not reset in both windows")
    upper = float(np.interp(rises[0], time, differential))
    lower = float(np.interp(armed_falls[0], time, differential))
    lifted = float(np.interp(lifted_falls[0], time, differential))
    if upper <= lower:
        raise BenchError("the upper trip is not above the lower one")
    return upper, upper - lower, lifted - lower, rises[0]


def fit_delay(overdrives_v, delays_s):
    """Floor and volt-second of delay = floor + charge / overdrive."""
    overdrives_v = np.asarray(overdrives_v, dtype=float)
    delays_s = np.asarray(delays_s, dtype=float)
    design = np.column_stack([np.ones(overdrives_v.size), 1 / overdrives_v])
    floor, charge = np.linalg.lstsq(design, delays_s, rcond=None)[0]
    if charge <= 0:
        raise BenchError("the delay does not fall with the overdrive")
    return float(floor), float(charge)


# ----------------------------------------------------------------------------
# Chain measurement
# ----------------------------------------------------------------------------

def chain_peaks(time, sho, arrivals_s, window_s=300e-9):
    """Peak above the local baseline and its instant after each arrival."""
    peaks, instants = [], []
    for instant in arrivals_s:
        rest = baseline(time, sho, instant)
        window = (time >= instant) & (time < instant + window_s)
        height, at = model.peak(time[window], sho[window])
        peaks.append(height - rest)
        instants.append(at - instant)
    return np.array(peaks), np.array(instants)


def gain_error_pct(charges, model_peaks, transistor_peaks):
    """Worst relative difference of the charge gain, peak over charge."""
    model_gain = np.asarray(model_peaks) / np.asarray(charges)
    transistor_gain = np.asarray(transistor_peaks) / np.asarray(charges)
    if np.any(transistor_gain <= 0):
        raise BenchError("a transistor peak is not positive")
    return float(100 * np.max(np.abs(model_gain - transistor_gain) / transistor_gain))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_bench(runner, corner, vdd, temp):
    figures = {}

    # Feedback and input capacitors
    log = runner.run("capacitors", capacitor_deck(runner))
    feedback_f, input_f = echoed(log, "feedback_f"), echoed(log, "input_f")
    netlist = runner.netlist.read_text(errors="replace")
    input_capacitor = device_line((runner.root / "cells/arosh_shaper.spice").read_text(),
                                  "arosh_shaper_core", "xcin")

    # CSA step and decay
    runner.run("csa", csa_deck(runner, input_capacitor))
    wave = runner.table("csa_wave.txt")
    time, cso, pz_current = wave["time"], wave["v(cso)"], wave["i(vpz)"]
    arrivals = np.array(CSA_ARRIVALS_NS) * 1e-9
    amplitudes, copy_slopes = csa_steps(time, cso, pz_current, arrivals)
    charges_c = np.array(CSA_CHARGES_FC) * 1e-15
    gain, csa_swing = fit_swing(charges_c, amplitudes)
    ac = runner.complex_table("csa_ac.txt")
    loop_gain, rise_f0, rise_q, rise_zero = fit_csa_ac(ac["frequency"], ac["v(cso)"], ac["v(in)"], gain)
    effective_f = 1 / gain
    ratio = float(np.mean(1 / (copy_slopes * effective_f)))

    settled = time >= arrivals[0] - 20e-9
    output = segment_baseline(time, cso, arrivals)[settled]
    reset = segment_baseline(time, pz_current, arrivals)[settled] / ratio
    limit, knee, lag = fit_reset(time[settled], output, reset,
                                 np.linspace(0.01, 0.3, 59), np.geomspace(5e-9, 1e-6, 47))
    csa = {"feedback_f": model.feedback_capacitance(gain, loop_gain, DETECTOR_F), "drawn_f": feedback_f,
           "open_loop_gain": loop_gain, "detector_f": DETECTOR_F,
           "rise_f0_hz": rise_f0, "rise_q": rise_q, "rise_zero_s": rise_zero,
           "reset_limit_a": limit, "reset_knee_v": knee, "reset_lag_s": lag,
           "pole_zero_ratio": ratio, "swing": csa_swing}

    # Shaper response, noise and steps at the CSA's swings
    cso_rest = baseline(time, cso, arrivals[0])
    runner.run("shaper", shaper_deck(runner, amplitudes, cso_rest))
    ac = runner.complex_table("shaper_ac.txt")
    frequency = ac["frequency"]
    stage1 = ac["v(xshaper.o1)"] / ac["v(cso)"]
    stage2 = ac["v(sho)"] / ac["v(xshaper.o1)"]
    shaper = {"input_f": input_f}
    shaper.update(fit_stage1(frequency, stage1))
    stage2_fit, servo_fit = fit_stage2_and_servo(frequency, stage2)
    shaper.update(stage2_fit)
    shaper.update(servo_fit)

    steps = runner.table("shaper_wave.txt")
    step_arrivals = (SHAPER_FIRST_NS + SHAPER_STEP_NS * np.arange(len(amplitudes))) * 1e-9
    step_peaks, _ = chain_peaks(steps["time"], steps["v(sho)"], step_arrivals)
    step_gain, shaper["swing"] = fit_swing(amplitudes, step_peaks)
    shaper_noise = runner.table("shaper_noise.txt")

    # Chain: noise at two detectors, then the transistor pulses
    runner.run("chain", chain_deck(runner))
    noise_30 = runner.table("chain_noise_30p.txt")
    noise_100 = runner.table("chain_noise_100p.txt")
    if not (np.array_equal(noise_30["frequency"], noise_100["frequency"])
            and np.array_equal(noise_30["frequency"], shaper_noise["frequency"])):
        raise BenchError("the noise runs do not share their frequencies")
    noise = fit_noise(noise_30["frequency"], [noise_30["inoise_spectrum"], noise_100["inoise_spectrum"]],
                      NOISE_DETECTORS_F, shaper_noise["inoise_spectrum"], gain,
                      noise_30["onoise_spectrum"] / noise_30["inoise_spectrum"])

    chain = runner.table("chain_wave.txt")
    chain_arrivals = (CHAIN_FIRST_NS + CHAIN_SPACING_NS * np.arange(len(CHAIN_CHARGES_FC))) * 1e-9
    transistor_peaks, transistor_instants = chain_peaks(chain["time"], chain["v(xch.sho)"], chain_arrivals)
    per_electron = transistor_peaks[0] / (CHAIN_CHARGES_FC[0] * 1e-15 / model.ELECTRON_C)
    enc_direct = math.sqrt(integrate_density(noise_30["frequency"], noise_30["onoise_spectrum"])) / per_electron

    # Comparator trip points, offset and delays
    pair, loads = comparator_devices(netlist)
    runner.run("trip", trip_deck(pair + loads))
    trip = runner.table("trip_wave.txt")
    differential = trip["v(inp)"] - trip["v(inn)"]
    upper, window, lift, fired = trip_points(trip["time"], differential, trip["v(raw)"], trip["v(shift)"], vdd)
    offset = comparator_offset(runner, pair, loads, fired)
    runner.run("delay", delay_deck(upper, vdd))
    delays = comparator_delays(runner.table("delay_wave.txt"), vdd)
    floor, charge = fit_delay(OVERDRIVES_V, delays)
    comparator = {"upper_trip_v": upper, "window_v": window, "lift_v": lift, "offset_sigma_v": offset,
                  "delay_floor_s": floor, "delay_charge_vs": charge}

    parameters = {"corner": {"name": corner, "vdd": vdd, "temp": temp},
                  "csa": csa, "shaper": shaper, "noise": noise, "comparator": comparator,
                  "sequencer": dict(SEQUENCER)}
    model.save_parameters(runner.folder / "parameters.json", parameters)

    # Model against the transistors
    model_peaks = model.pulse_peaks(CHAIN_CHARGES_FC, parameters)
    figures["gain_error_pct"] = gain_error_pct(CHAIN_CHARGES_FC, model_peaks, transistor_peaks)
    figures.update(model.figures(parameters))
    figures["transistor_gain_mv_per_fc"] = model.slope(model.GAIN_CHARGES_FC, transistor_peaks[:4] * 1e3)
    figures["transistor_peaking_time_ns"] = float(transistor_instants[1] * 1e9)
    figures["transistor_inl_pct"] = model.nonlinearity_pct(np.concatenate([[0], CHAIN_CHARGES_FC]),
                                                            np.concatenate([[0], transistor_peaks]))
    figures["enc_direct_e"] = enc_direct
    for charge, value in zip(CHAIN_CHARGES_FC, model_peaks / transistor_peaks):
        figures[f"peak_ratio_{charge}fc"] = float(value)
    figures["shaper_step_gain"] = step_gain
    figures["model_step_gain"] = model.shaper_step_gain(shaper)
    figures["cf_drawn_pf"] = feedback_f * 1e12
    figures["cf_pf"] = csa["feedback_f"] * 1e12
    figures["cf_effective_pf"] = effective_f * 1e12
    figures["open_loop_gain_db"] = 20 * math.log10(loop_gain)
    figures["reset_limit_na"] = limit * 1e9
    figures["reset_decay_ns"] = model.reset_decay_time(gain, limit, knee) * 1e9
    figures["window_mv"] = window * 1e3
    figures["lift_mv"] = lift * 1e3
    figures["upper_trip_mv"] = upper * 1e3
    return figures


def comparator_offset(runner, pair, loads, fired_s):
    """Pelgrom offset of the trip point from each device's gm 10 ns before it fires."""
    table = runner.table("trip_gm.txt")
    coefficients = mismatch_coefficients(runner.header.read_text())
    instant = fired_s - 10e-9

    def gm(device):
        column = gm_vector(device).lower()
        for name in table:
            if name.lower() == column:
                return float(np.interp(instant, table["time"], table[name]))
        raise BenchError(f"no gm of {device['name']} in trip_gm.txt")

    def sigma_vt(device):
        key = device["model"].lower()
        if key not in coefficients:
            raise BenchError(f"no mismatch coefficient for {device['model']}")
        return coefficients[key] / math.sqrt(device["area_um2"])

    side = np.mean([sum(gm(device) for device in pair if device["gate"] == gate) for gate in ("inp", "inn")])
    if side <= 0:
        raise BenchError("the input pair carries no gm at the trip")
    devices = pair + loads
    return model.pelgrom_offset([abs(gm(device)) / side for device in devices],
                                [sigma_vt(device) for device in devices])


def comparator_delays(table, vdd):
    time, out = table["time"], table["v(raw)"]
    rises = crossings(time, out, vdd / 2, True)
    delays = []
    for index, _ in enumerate(OVERDRIVES_V):
        start = (100 + index * DELAY_CYCLE_NS + 40.25) * 1e-9
        found = [t for t in rises if start < t < start + 45e-9]
        if not found:
            raise BenchError(f"no comparator edge for overdrive {OVERDRIVES_V[index] * 1e3:g} mV")
        delays.append(found[0] - start)
    return np.array(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    args = parser.parse_args(argv)

    try:
        for name in ("run_dir", "header", "netlist"):
            if not getattr(args, name):
                raise BenchError(f"--{name.replace('_', '-')} is not given and signoff did not set it")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(vdd) or not math.isfinite(temp):
            raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
        runner = Runner(args.run_dir, Path.cwd(), args.header, args.netlist)
        figures = run_bench(runner, args.corner, vdd, temp)
    except (MeasurementError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
