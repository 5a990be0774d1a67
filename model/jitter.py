"""Random jitter estimate from the ISF and .noise."""

import csv
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spicerun import (ITERATION_OPTIONS, BenchError, Corner, bits, divider_state, progress, ring_kick,  # noqa: E402
                              run_ngspice)
from model import MeasurementError  # noqa: E402
from model.loop_model import LoopParameters, open_loop  # noqa: E402
from model.parameters import ModelParameters  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.waveform import crossings, duty_cycle  # noqa: E402

BENCH = "jitter"
BOLTZMANN = 1.380649e-23
F_REF = 50e6
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 25e6
SAMPLING_DELAY = 0.5 / F_REF
INTEGRATION_POINTS = 600
NOISE_SWEEP = "dec 5 1k 100meg"
SOURCES = ("ring", "control", "bias", "pump", "filter", "reference", "dcc")
# Core nodes of the bias block, set from its own operating point in every larger deck.
# At ff_cold_high the larger decks otherwise fall back to a transient operating point that can land at a low current.
BIAS_CORE = ("nb", "vbp", "vbr", "gvr", "vref", "sref")
# Raise the DC iteration count, because at ff_cold_high gmin stepping needs more than 300 iterations.
# Stepping stays dynamic: the fixed forms fail on the running ring there, and the transient operating
# point that ngspice then starts never ends.
OPERATING_POINT_OPTIONS = ".option itl1=1000"

# Reference nodes of the pump, set in its noise deck from the deck with up alone, for the same reason
PUMP_CORE = ("nd", "nr", "nq", "pcas", "pb", "pr")
BIAS = "xbias pd iref_bias iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi 0 0 0 0 0 vdd 0 bias_cgm"

# Ring kicks
KICKS_PER_NODE = 12
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 20e-12
KICK_SPACING_CYCLES = 5
KICK_SETTLE_CYCLES = 1.5
KICK_SEED = 24
RING_START_S = 20e-9
FIRST_KICK_S = 27e-9
STEPS_PER_CYCLE = 200
BIAS_POINTS = 8
ISF_GRID = 256

# Edge deck, whose window holds one reference edge and at least one divider edge after settling.
# Its duty loop runs, because the ring's own duty (up to about 61% at the splitter) leaves the
# integrators without a crossing when vcp and vcn are held together. The pump starts near its
# settled point, from the splitter's duty in the ring_start deck and the dcc bench's fit at
# 1200 MHz and tt, with its average of the pin held for the first few nanoseconds as in the dcc
# bench, while the output starts from its operating point. Without the hold the output duty came
# within 0.1% of its final value by 80 ns at the three corners (130 ns were needed from vcp = vcn).
EDGE_SETTLE_S = 50e-9
REFERENCE_EDGE_S = 55e-9
EDGE_HOLD_S = 5e-9
DCC_SLOPE_V = 1.19
DCC_OFFSET_V = 0.013
DCC_COMMON_FRACTION = 0.915 / 1.8

# Frequency sensitivity segments after the kicks
SEGMENT_S = 14e-9
SEGMENT_SETTLE_S = 5e-9
NB_STEP_A = 1e-6
PB_STEP_A = 1e-6
IREF_STEP_A = 0.5e-6

RING_NODES = ("n1", "n2", "n3")

# The ring's devices are found by their nets too, so that the drawn core's extracted netlist,
# whose devices are renumbered fingers and whose unlabelled nets are renamed, works as the schematic does.
RING_CORE = "vco_core"
RING_TOP = {"xvco": ("vco_ring", ["vctrl", "band3", "band2", "band1", "band0", "en", "iref_vco", "vout",
                                  "tap1", "tap2", "ring_nb", "vdd", "0"])}
RING_SIDES = {"pfet": ("pb", "vdd"), "nfet": ("nb", "vss")}

# The DCC integrator's devices are found by their nets, because its drawn cell is simulated
# from the extracted netlist, whose devices are renumbered fingers.
INTEGRATOR = "dcc_integrator"
INTEGRATOR_BIAS = "ibias"

# Edge chains in signal order. Each stage is (instance, node or differential pair, direction, devices),
# and each device carries its current gain into the node. The converter's diode loads mirror into x
# with a current gain of 2 (XP1, XN1, XP2, XN2) or 1 (XP4, XN4).
EDGE_INSTANCES = {"xrefbuf": ("refbuf", ["ref", "refck", "vdd", "0"]),
                  "xdiv": ("divider", ["ckp", "p3", "p2", "p1", "p0", "ext", "fb", "vdd", "0"]),
                  "xint1": ("dcc_integrator", ["ckp", "ckn", "o1p", "o1n", "vcp", "vcn", "ib_int1", "vdd", "0"]),
                  "xint2": ("dcc_integrator", ["o1p", "o1n", "o2p", "o2n", "vcp", "vcn", "ib_int2", "vdd", "0"]),
                  "xbuf": ("out_buffer", ["o2p", "o2n", "vdd", "out", "vdd", "0"])}
CHAINS = {
    "refbuf": ("reference", [("xrefbuf", "xrefbuf.mid", "fall", [("XMP1", 1), ("XMN1", 1)]),
                             ("xrefbuf", "refck", "rise", [("XMP2", 1), ("XMN2", 1)])]),
    "divider": ("reference", [("xdiv.xcell1", "xdiv.xcell1.ym", "fall",
                               [("XPM3", 1), ("XPM5", 1), ("XNM2", 1), ("XNM3", 1), ("XNM4", 1)]),
                              ("xdiv.xcell1", "xdiv.xcell1.m", "rise", [("XPM4", 1), ("XNM5", 1), ("XNM6", 1)]),
                              ("xdiv.xcell1", "xdiv.xcell1.mb", "fall", [("XPC1", 1), ("XNC1", 1)]),
                              ("xdiv.xcell1", "fb", "rise", [("XPC2", 1), ("XNC2", 1)])]),
    "output": ("output", [("xint1", ("o1p", "o1n"), None, None),
                          ("xint2", ("o2p", "o2n"), None, None),
                          ("xbuf", "xbuf.x", None, [("XP3", 1), ("XN3", 1), ("XP1", 2), ("XN1", 2), ("XP2", 2),
                                                    ("XN2", 2), ("XP4", 1), ("XN4", 1)]),
                          ("xbuf", "xbuf.y1", None, [("XI1P", 1), ("XI1N", 1)]),
                          ("xbuf", "xbuf.y2", None, [("XI2P", 1), ("XI2N", 1)]),
                          ("xbuf", "xbuf.y3", None, [("XI3P", 1), ("XI3N", 1)]),
                          ("xbuf", "out", "rise", [("XI4P", 1), ("XI4N", 1)])]),
}


# Pure numerics

def _finite_array(name, values, ndim=1):
    array = np.asarray(values, dtype=np.float64)
    if array.ndim != ndim or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty {ndim}-D array")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name} holds non-finite values")
    return array


def kick_response(reference_edges, period, kick_times, kick_charges, settle, edges_each_side=4):
    """Phase in the cycle and timing advance per coulomb of each kick.

    reference_edges are the crossings of one ring node. The residuals of up
    to edges_each_side kick-free edges on either side of a kick (edges within
    settle seconds after a kick are skipped) are fitted with a common drift
    and a step, and the step over the kick charge is the sensitivity. A positive value means
    that the edges came earlier.
    """
    edges = _finite_array("reference edges", reference_edges)
    times = _finite_array("kick times", kick_times)
    charges = _finite_array("kick charges", kick_charges)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("reference edges must be strictly increasing")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("kick times must be strictly increasing")
    if times.size != charges.size:
        raise MeasurementError(f"{times.size} kick times but {charges.size} charges")
    if np.any(charges == 0) or np.any(np.abs(charges) > 1e-12):
        raise MeasurementError("kick charges must be nonzero and below 1 pC")
    if not (math.isfinite(period) and period > 0 and math.isfinite(settle) and 0 <= settle):
        raise MeasurementError("period must be positive and settle non-negative")
    if times[0] <= edges[0] or times[-1] >= edges[-1]:
        raise MeasurementError("every kick must fall inside the span of the reference edges")

    residual = edges - edges[0] - period * np.arange(edges.size)
    if np.any(np.round(np.diff(edges) / period) != 1):
        raise MeasurementError("reference edges skip or repeat a cycle, so the ring did not run steadily")

    # Fit a common drift and a step across the kick-free edges on either side of each kick
    starts = np.concatenate([[edges[0] - 1.0], times + settle])
    stops = np.concatenate([times, [edges[-1] + 1.0]])
    windows = [(edges >= start) & (edges < stop) for start, stop in zip(starts, stops)]
    for start, stop, inside in zip(starts, stops, windows):
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than 2 kick-free reference edges between {start:.4g} s and {stop:.4g} s")
    shift = np.empty(times.size)
    phase = np.empty(times.size)
    for kick in range(times.size):
        before = np.flatnonzero(windows[kick])[-edges_each_side:]
        after = np.flatnonzero(windows[kick + 1])[:edges_each_side]
        index = np.concatenate([before, after])
        step_column = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(index.size), index - index.mean(), step_column])
        (offset, drift, step), *_ = np.linalg.lstsq(design, residual[index], rcond=None)
        shift[kick] = step
        cycles = (times[kick] - edges[0]) / period
        phase[kick] = np.mod(cycles - (offset + drift * (cycles - index.mean())) / period, 1.0)
    return phase, -shift / charges


def isf_on_grid(phase, sensitivity, points=ISF_GRID):
    """Periodic linear interpolation of kick samples onto a uniform phase grid."""
    phase = _finite_array("kick phases", phase)
    sensitivity = _finite_array("kick sensitivities", sensitivity)
    if phase.size != sensitivity.size:
        raise MeasurementError("each kick phase needs one sensitivity")
    if phase.size < 4:
        raise MeasurementError(f"{phase.size} kicks cannot describe a cycle, at least 4 are needed")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise MeasurementError("kick phases must lie in [0, 1)")
    grid = np.arange(points) / points
    order = np.argsort(phase)
    return grid, np.interp(grid, phase[order], sensitivity[order], period=1.0)


def periodic_on_grid(phase_points, values, grid):
    """Values given at phase_points (first axis) interpolated periodically onto grid."""
    values = np.asarray(values, dtype=np.float64)
    columns = values.reshape(values.shape[0], -1)
    result = np.empty((grid.size, columns.shape[1]))
    for column in range(columns.shape[1]):
        result[:, column] = np.interp(grid, phase_points, columns[:, column], period=1.0)
    return result.reshape((grid.size,) + values.shape[1:])


def ring_phase_noise(frequency, f0, isf, thermal, flicker):
    """Single-sideband phase noise of one ring node in 1/Hz.

    isf holds the timing advance per coulomb on the phase grid. thermal and
    flicker are lists, one entry for each device on the node, of current noise
    in A^2/Hz on the phase grid (rows) at each frequency (columns). Thermal
    noise is weighted by the square of the ISF, flicker by the cycle average
    of the ISF times its amplitude, so only the DC part of the ISF converts it.
    """
    frequency = _finite_array("frequency", frequency)
    isf = _finite_array("ISF", isf)
    total = np.zeros(frequency.size)
    for white in thermal:
        total += np.mean(isf[:, None] ** 2 * np.asarray(white), axis=0)
    for low in flicker:
        total += np.mean(isf[:, None] * np.sqrt(np.clip(np.asarray(low), 0, None)), axis=0) ** 2
    return f0 ** 2 * total / (2 * frequency ** 2)


def integrated_jitter(frequency, phase_noise, f_carrier, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """RMS jitter in seconds from a one-sided phase-noise density S_phi in rad^2/Hz."""
    frequency = _finite_array("frequency", frequency)
    density = _finite_array("phase noise", phase_noise)
    if frequency.size != density.size:
        raise MeasurementError(f"{frequency.size} frequencies but {density.size} densities")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    if not (0 < low < high) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not "
                               f"cover {low:.3g} to {high:.3g} Hz")
    if not (math.isfinite(f_carrier) and f_carrier > 0):
        raise MeasurementError(f"carrier must be positive, got {f_carrier}")
    grid = np.logspace(math.log10(low), math.log10(high), INTEGRATION_POINTS * 4)
    values = loglog_interp(grid, frequency, density)
    return math.sqrt(np.trapezoid(values, grid)) / (2 * math.pi * f_carrier)


def loglog_interp(x, xp, fp):
    """Interpolate fp in log-log, treating zeros as a floor far below every other value."""
    xp = np.asarray(xp, dtype=np.float64)
    fp = np.asarray(fp, dtype=np.float64)
    positive = fp[fp > 0]
    if positive.size == 0:
        return np.zeros_like(np.asarray(x, dtype=np.float64))
    floor = positive.min() * 1e-30
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, floor))))


def edge_timing(thermal, flicker, ramp_s, current_a, gain=1.0):
    """Edge time variance in s^2 and low-frequency time noise in s^2/Hz of one node.

    Current noise on the node is integrated over the ramp before its crossing,
    so a charge q moves the crossing by q/current. thermal is in A^2/Hz
    (one-sided) and flicker an array in A^2/Hz.
    """
    if not (current_a != 0 and math.isfinite(current_a) and ramp_s > 0):
        raise MeasurementError(f"edge needs a nonzero current and a positive ramp, got {current_a}, {ramp_s}")
    scale = (gain * ramp_s / current_a) ** 2
    return thermal / 2 / ramp_s * scale, np.asarray(flicker) * scale


def white_edge_noise(variance, edge_rate):
    """One-sided density of independent edge errors of the given variance, in s^2/Hz."""
    return 2 * variance / edge_rate


# Netlist lookup

class Netlist:
    """Subcircuit ports, MOS devices and instances read from SPICE text."""

    def __init__(self, *texts):
        self.ports, self.devices, self.instances = {}, {}, {}
        for text in texts:
            self._read(text)

    def _read(self, text):
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1].lower()
                self.ports[current] = [token.lower() for token in tokens[2:] if "=" not in token]
                self.devices[current], self.instances[current] = {}, {}
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                positional = [token for token in tokens[1:] if "=" not in token]
                model = positional[-1].lower()
                if "fet" in model and len(positional) == 5:
                    self.devices[current][keyword] = ([node.lower() for node in positional[:4]], positional[4],
                                                      [token for token in tokens[1:] if "=" in token])
                else:
                    self.instances[current][keyword] = (model, [token.lower() for token in positional[:-1]])

    def device(self, subckt, name):
        try:
            return self.devices[subckt][name.lower()]
        except KeyError:
            raise BenchError(f"no device {name} in subcircuit {subckt}") from None

    def top_net(self, top, path, net):
        """Top-level node name of net inside the instance path (for example xdiv.xcell1)."""
        parts = path.split(".")
        subckt, actual = top[parts[0]]
        levels = [(parts[0], subckt, actual)]
        for part in parts[1:]:
            try:
                child, nodes = self.instances[levels[-1][1]][part]
            except KeyError:
                raise BenchError(f"no instance {part} in {levels[-1][1]}") from None
            levels.append((part, child, nodes))
        net = net.lower()
        for depth in range(len(levels) - 1, -1, -1):
            ports = self.ports[levels[depth][1]]
            if net not in ports:
                return ".".join(parts[:depth + 1]) + "." + net
            net = levels[depth][2][ports.index(net)]
        return net

    def terminals(self, top, path, name):
        """Top-level drain, gate, source and bulk nets, model and parameters of a device."""
        subckt = self._subckt_of(top, path)
        nodes, model, parameters = self.device(subckt, name)
        return [self.top_net(top, path, node) for node in nodes], model, parameters

    def _subckt_of(self, top, path):
        parts = path.split(".")
        subckt = top[parts[0]][0]
        for part in parts[1:]:
            subckt = self.instances[subckt][part][0]
        return subckt


def read_noise_plot(path):
    """Vectors of one ascii noise plot written by ngspice, keyed by lower-case name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1].lower() for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is not an ascii noise plot ({error})") from None
    if len(values) != count * points:
        raise BenchError(f"{path} holds {len(values)} values, expected {count * points}")
    table = np.array(values).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


MOS_NOISE = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__\w+$")


def device_noise(plot, prefix):
    """Thermal and flicker output density (squared) of every MOS device and resistor under prefix.

    The parts must add up to the total output noise, so that no kind of
    noise source is left out unseen.
    """
    result = {}
    for name, values in plot.items():
        match = MOS_NOISE.match(name)
        if match:
            key, flicker = match.group(1), plot.get(name + ".1overf")
        elif name.startswith("onoise_r") and not name.endswith(("_1overf", "_thermal")):
            key = name[len("onoise_r"):].lstrip(".")
            key = key.rsplit(".", 1)[0] if "." in key else key
            flicker = plot.get(name + "_1overf")
        else:
            continue
        if flicker is None:
            raise BenchError(f"the noise plot has no flicker part for {name}")
        thermal, low = result.get(key, (0.0, 0.0))
        result[key] = (thermal + values ** 2 - flicker ** 2, low + flicker ** 2)
    if "onoise_spectrum" not in plot:
        raise BenchError("the noise plot has no total output noise")
    summed = sum(thermal + low for thermal, low in result.values())
    total = plot["onoise_spectrum"] ** 2
    if not np.allclose(summed, total, rtol=0.02, atol=1e-6 * total.max()):
        raise BenchError("the noise of the devices and resistors does not add up to the total")
    return {key: value for key, value in result.items() if not prefix or key == prefix
            or key.startswith(prefix + ".")}


# Decks

def _header(corner, title):
    return f"* {title}\n{corner.includes('divider.sp')}\nvsupply vdd 0 {corner.vdd}"


def _consumer_diodes(names):
    return "\n".join(f"XMD{k} {name} {name} 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                     for k, name in enumerate(names))


def _pwl(points):
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"pwl({body})"


def _step(time, value, width=0.2e-9):
    return [(0, 0), (time, 0), (time + width, value)]


def kick_schedule(period, count=KICKS_PER_NODE, seed=KICK_SEED):
    """Kick times, nodes and charges, interleaved over the ring nodes, one stratified phase each."""
    generator = np.random.default_rng(seed)
    total = count * len(RING_NODES)
    plan = []
    for index in range(total):
        node = index % len(RING_NODES)
        slot = index // len(RING_NODES)
        phase = (slot + generator.uniform()) / count
        time = FIRST_KICK_S + (index * KICK_SPACING_CYCLES + phase) * period
        charge = KICK_CHARGE_C if index % 2 == 0 else -KICK_CHARGE_C
        plan.append((time, node, charge))
    return plan


def bias_deck(corner):
    """Bias block alone into consumer diodes, for the operating point of its core."""
    probes = " ".join(f"v(xbias.{node})" for node in BIAS_CORE)
    return f"""{_header(corner, "bias operating point")}
vpd pd 0 0
{BIAS}
{_consumer_diodes(["iref_bias", "iref_cp", "ib_pump", "ib_dacp", "ib_dacn", "ib_int1", "ib_int2"])}
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
.control
set num_threads=1
op
print {probes}
.endc
.end
"""


def ring_deck(corner, band, vlock, period, plan, segments, nodeset, saved, name="ring"):
    """Ring at the lock voltage with its splitter and first divider load, kicked on each node.

    Without segments the deck stops where the kicks would start, which gives the period to plan them with.
    """
    controls = {"pd": 0, **bits("band", band), "p0": 0}
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    sources = []
    for node_index, node in enumerate(RING_NODES):
        points = [(0.0, 0.0)]
        for time, kicked, charge in plan:
            if kicked == node_index:
                sign = 1 if charge > 0 else -1
                points += [(time - KICK_WIDTH_S / 2, 0.0), (time, sign * peak), (time + KICK_WIDTH_S / 2, 0.0)]
        sources.append(f"ikick{node_index + 1} 0 xvco.xcore.{node} {_pwl(points)}")
    if segments:
        nb_step = [(0, 0), (segments[1], 0), (segments[1] + 0.2e-9, NB_STEP_A), (segments[2], NB_STEP_A),
                   (segments[2] + 0.2e-9, 0)]
        pb_step = [(0, 0), (segments[2], 0), (segments[2] + 0.2e-9, PB_STEP_A), (segments[3], PB_STEP_A),
                   (segments[3] + 0.2e-9, 0)]
        sources += [f"inb 0 ring_nb {_pwl(nb_step)}", f"ipb xvco.pb 0 {_pwl(pb_step)}",
                    f"iiref 0 iref_vco {_pwl(_step(segments[3], IREF_STEP_A))}"]
        stop = segments[3] + SEGMENT_S
    else:
        stop = FIRST_KICK_S
    step = period / STEPS_PER_CYCLE
    saves = " ".join(f"v({node})" for node in saved)
    return f"""{_header(corner, f"ring kicks, band {band}, vctrl {vlock:.4f}")}
{corner.levels(controls)}
vctrl vctrl 0 {vlock:.6f}
ven en 0 pwl(0 0 0.5n 0 0.6n {corner.vdd})
{BIAS}
{nodeset}
vsense iref_bias iref_vco 0
{_consumer_diodes(["iref_cp", "ib_pump", "ib_dacp", "ib_dacn", "ib_int2"])}
xvco vctrl band3 band2 band1 band0 en iref_vco vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
xdiv1 ckp 0 p0 div2 fb vdd 0 div_cell
cdiv2 div2 0 15f
cfb fb 0 10f
xint ckp ckn intp intn vcm vcm ib_int1 vdd 0 dcc_integrator
vcm vcm 0 {0.885 * corner.vdd / 1.8:.4f}
{chr(10).join(sources)}
.ic {ring_kick("xvco", corner.vdd)}
.option method=trap klu
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
.control
set num_threads=1
save {saves}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write {name}.raw
rusage all
.endc
.end
"""


def divide_bits(n):
    """Divider program bits: N = 16 + P with ext low, N = 8 + P[2:0] with ext high."""
    program, ext = (n - 16, 0) if n >= 16 else (n - 8, 1)
    return {**bits("p", program), "ext": ext}


def edge_deck(corner, band, vlock, period, n, edge_saves, nodeset, splitter_duty):
    """Reference buffer into the PFD, and the ring through the divider, DCC integrators and output buffer."""
    controls = {"pd": 0, **bits("band", band), **divide_bits(n), "pfd_rst": 1, "dcc_en": 1,
                **bits("dacp", 0), **bits("dacn", 0)}
    held = DCC_COMMON_FRACTION * corner.vdd
    split = 0.5 * (DCC_SLOPE_V * (0.5 - splitter_duty) + DCC_OFFSET_V)
    reference_edge = REFERENCE_EDGE_S
    high = corner.vdd
    pulse = [(0, 0), (reference_edge - 0.1e-9, 0), (reference_edge + 0.1e-9, high),
             (reference_edge + 0.5 / F_REF - 0.1e-9, high), (reference_edge + 0.5 / F_REF + 0.1e-9, 0)]
    stop = max(reference_edge + 6e-9, EDGE_SETTLE_S + 1.1 * n * period)
    step = period / STEPS_PER_CYCLE
    return f"""{_header(corner, f"edges, band {band}, vctrl {vlock:.4f}")}
{corner.levels(controls)}
vctrl vctrl 0 {vlock:.6f}
ven en 0 pwl(0 0 0.5n 0 0.6n {corner.vdd})
{BIAS}
{nodeset}
{_consumer_diodes(["iref_cp"])}
vrefsrc refsrc 0 {_pwl(pulse)}
rref refsrc ref 50
xrefbuf ref refck vdd 0 refbuf
xpfd refck fb pfd_rst up upb dn dnb inwin vdd 0 pfd
xvco vctrl band3 band2 band1 band0 en iref_bias vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd 0 divider
xint1 ckp ckn o1p o1n vcp vcn ib_int1 vdd 0 dcc_integrator
xint2 o1p o1n o2p o2n vcp vcn ib_int2 vdd 0 dcc_integrator
xbuf o2p o2n vdd out vdd 0 out_buffer
xpump out dacp dacn dcc_en 0 ib_pump vcp vcn vdd 0 dcc_pump
xdacp dacp3 dacp2 dacp1 dacp0 ib_dacp dacp vdd 0 dcc_dac
xdacn dacn3 dacn2 dacn1 dacn0 ib_dacn dacn vdd 0 dcc_dac
cout out 0 0.5p
cinwin inwin 0 5f
bhold xpump.s 0 i=(time < {EDGE_HOLD_S:.4e} ? 0.01*(v(xpump.s) - {corner.vdd / 2:.4f}) : 0)
.ic {ring_kick("xvco", corner.vdd)} v(vcp)={held + split:.4f} v(vcn)={held - split:.4f} v(xpump.s)={corner.vdd / 2:.4f}
+ {divider_state("xdiv", corner.vdd)}
.option method=trap klu
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
.control
set num_threads=1
save {" ".join(f"v({node})" for node in edge_saves)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write edges.raw
rusage all
.endc
.end
"""


def oscillator_noise_deck(corner, band, vlock, nodeset):
    """Bias and oscillator at the ring's DC balance point, for the noise of its bias lines and reference."""
    controls = {"pd": 0, "en": 1, **bits("band", band)}
    return f"""{_header(corner, "oscillator bias noise")}
{corner.levels(controls)}
vctrl vctrl 0 dc {vlock:.6f} ac 1
{BIAS}
{nodeset}
vsense iref_bias iref_vco 0
hsense siref 0 vsense 1
{_consumer_diodes(["iref_cp", "ib_pump", "ib_dacp", "ib_dacn", "ib_int1", "ib_int2"])}
xvco vctrl band3 band2 band1 band0 en iref_vco vout tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vout ckp ckn vdd 0 splitter
cckp ckp 0 25f
cckn ckn 0 25f
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
.control
set num_threads=1
set filetype=ascii
op
let iref_vco = i(vsense)
print iref_vco
destroy all
noise v(ring_nb) vctrl {NOISE_SWEEP} 1
setplot noise1
write noise_nb.raw
noise v(xvco.pb) vctrl {NOISE_SWEEP} 1
setplot noise3
write noise_pb.raw
noise v(ring_nb,xvco.pb) vctrl {NOISE_SWEEP} 1
setplot noise5
write noise_diff.raw
noise v(siref) vctrl {NOISE_SWEEP} 1
setplot noise7
write noise_iref.raw
.endc
.end
"""


def pump_deck(corner, code, vlock, nodeset, both_on, options=""):
    """Pump into the lock voltage: up alone for its gain from iref_cp, or up and down on for its noise.

    The two states are separate decks, because an operating point after alter or reset can settle
    at a low bias current at ff_cold_high.
    """
    controls = {"pd": 0, "cp_en": 1, **bits("icp", code)}
    if both_on:
        analyses = f"""op
let pump_reference = i(vsense)
print pump_reference
destroy all
noise v(sout) iinject {NOISE_SWEEP} 1
setplot noise1
write noise_pump.raw
noise v(sicp) iinject {NOISE_SWEEP} 1
setplot noise3
write noise_icp.raw"""
    else:
        probes = " ".join(f"v(xcp.{node})" for node in PUMP_CORE)
        analyses = f"""op
let pump_up = i(vout)
print pump_up
print {probes}
ac dec 1 1k 1k
let pump_gain = real(i(vout))
print pump_gain"""
    down = corner.vdd if both_on else 0
    return f"""{_header(corner, f"pump, code {code}")}
{corner.levels(controls)}
{BIAS.replace("iref_cp", "iref_cp_bias")}
{nodeset}
vsense iref_cp_bias iref_cp 0
hsense sicp 0 vsense 1
{_consumer_diodes(["iref_bias", "ib_pump", "ib_dacp", "ib_dacn", "ib_int1", "ib_int2"])}
iinject 0 iref_cp dc 0 ac 1
vup up 0 {corner.vdd}
vupb upb 0 0
vdn dn 0 {down}
vdnb dnb 0 {corner.vdd - down}
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp out vdd 0 cp
vout out 0 {vlock:.6f}
hout sout 0 vout 1
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
{options}
.control
set num_threads=1
set filetype=ascii
{analyses}
.endc
.end
"""


def held_device_deck(corner, devices):
    """Each device alone with its terminals held, its drain currents summed through unit transresistances."""
    lines = []
    for index, (voltages, model, parameters) in enumerate(devices):
        nodes = [f"h{index}{terminal}" for terminal in "dgsb"]
        lines.append(f"xh{index} {' '.join(nodes)} {model} {' '.join(parameters)}")
        for node, voltage in zip(nodes, voltages):
            lines.append(f"v{node} {node} 0 {voltage:.6f}")
        lines.append(f"hsum{index} sum{index + 1} sum{index} vh{index}d 1")
    currents = " ".join(f"i(vh{index}d)" for index in range(len(devices)))
    return f"""* held device noise, {len(devices)} devices
{corner.includes()}
vsum0 sum0 0 0
vinput input 0 dc 0 ac 1
rinput input 0 1k
{chr(10).join(lines)}
{ITERATION_OPTIONS}
{OPERATING_POINT_OPTIONS}
.control
set num_threads=1
set filetype=ascii
op
print {currents}
destroy all
noise v(sum{len(devices)}) vinput {NOISE_SWEEP} 1
setplot noise1
write noise_held.raw
.endc
.end
"""


def run_checked(work, name, deck):
    """Run a deck and fail on an operating point that did not converge, which ngspice only warns about.

    ngspice falls back on a transient operating point, which ignores the .ic levels and can
    leave a node floating, so that fails too.
    """
    text = run_ngspice(work, name, deck)
    if re.search(r"(?i)source stepping failed|transient op started", text):
        raise BenchError(f"{name}: the operating point did not converge")
    return text


# Waveform helpers

def _value_at(raw, node, time):
    if node in ("0", "gnd"):
        return 0.0
    return float(np.interp(time, raw["time"], raw[f"v({node})"]))


def _window_mean(raw, node, start, stop):
    time = raw["time"]
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(raw[f"v({node})"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def _window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 5:
        raise BenchError(f"only {inside.size} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def _last_crossing(time, wave, level, direction, before):
    found = []
    for kind in ([direction] if direction else ["rise", "fall"]):
        try:
            found += [(edge, kind) for edge in crossings(time, wave, level, kind) if edge < before]
        except MeasurementError:
            continue
    if not found:
        raise BenchError("a node of an edge chain does not cross before the next stage")
    return max(found)


def _ramp(time, wave, crossing):
    """Slope at a crossing and the ramp time back to the last turning point."""
    index = int(np.searchsorted(time, crossing))
    slope = (wave[index] - wave[index - 1]) / (time[index] - time[index - 1])
    start = index - 1
    while start > 0 and (wave[start] - wave[start - 1]) * slope > 0:
        start -= 1
    value = float(np.interp(crossing, time, wave))
    return slope, abs(value - wave[start]) / abs(slope)


# Estimate

def estimate_jitter(corner, params, band, code, n=24, work_dir=None):
    """Estimated rms jitter in ps by source at n times the reference, and the phase noise as CSV.

    The figures come from the ISF and .noise, not from a noisy simulation,
    because the devices are silent in a transient.
    """
    if not isinstance(corner, Corner):
        raise MeasurementError(f"corner must be a benches.spicerun.Corner, got {type(corner).__name__}")
    if not isinstance(params, ModelParameters):
        raise MeasurementError(f"params must be ModelParameters, got {type(params).__name__}")
    for name, value, low, high in (("band", band, 0, 15), ("code", code, 1, 15), ("n", n, 12, 24)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise MeasurementError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    if work_dir is None:
        raise MeasurementError("work_dir is required")
    work = Path(work_dir)
    if not work.is_dir():
        raise MeasurementError(f"work_dir {work} is not a folder")
    f_out = n * F_REF
    vlock = params.lock_voltage(band, f_out)
    if vlock is None:
        raise MeasurementError(f"band {band} does not hold {f_out / 1e6:.0f} MHz between the ladder taps")
    kvco = params.kvco(band, vlock)
    icp = params.icp(code)
    loop = LoopParameters(kvco_hz_per_v=kvco, icp_a=icp, r_ohm=params.r_ohm, c1_f=params.c1_f, c2_f=params.c2_f,
                          n=n, f_ref_hz=F_REF, delay_s=SAMPLING_DELAY)
    progress(BENCH, f"corner {corner.name}, band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
                    f"code {code}, Icp {icp * 1e6:.2f} uA")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    hierarchy = ((ROOT / "spice" / name).read_text() for name in ("divider.sp", "vco_ring.sp"))
    netlist = Netlist(Path(corner.netlist).read_text(), *hierarchy)
    period = 1 / f_out
    edge_saves = _edge_saves(netlist, EDGE_INSTANCES)
    stages = ring_devices(netlist)
    ring_saves = _ring_saves(netlist, stages)

    # Find the bias core, then plan the kicks on the period of a short run of the same ring
    text = run_checked(work, "bias", bias_deck(corner))
    nodeset = ".nodeset " + " ".join(f"v(xbias.{node})={_printed(text, f'v(xbias.{node})'):.6f}"
                                     for node in BIAS_CORE)
    with ThreadPoolExecutor(max_workers=3) as pool:
        start_job = pool.submit(run_checked, work, "ring_start",
                                ring_deck(corner, band, vlock, period, [], None, nodeset, ring_saves + ["ckp"],
                                          "ring_start"))
        noise_job = pool.submit(run_checked, work, "oscillator_noise",
                                oscillator_noise_deck(corner, band, vlock, nodeset))
        pump_job = pool.submit(_pump_runs, work, corner, code, vlock, nodeset)
        start_job.result()
        start = read_raw(work / "ring_start.raw")
        ring_period = _steady_period(corner, start, period)
        splitter_duty = duty_cycle(start["time"], start["v(ckp)"], corner.vdd / 2, start=RING_START_S) / 100
        progress(BENCH, f"ring_start deck done, ring at {1e-6 / ring_period:.2f} MHz, "
                        f"splitter duty {100 * splitter_duty:.2f}%")
        plan = kick_schedule(ring_period)
        segments = [plan[-1][0] + KICK_SPACING_CYCLES * ring_period + k * SEGMENT_S for k in range(4)]
        edge_job = pool.submit(run_checked, work, "edges",
                               edge_deck(corner, band, vlock, period, n, edge_saves, nodeset, splitter_duty))
        ring_job = pool.submit(run_checked, work, "ring",
                               ring_deck(corner, band, vlock, period, plan, segments, nodeset, ring_saves))
        jobs = {"edges": edge_job, "ring": ring_job, "oscillator_noise": noise_job, "pump": pump_job}
        logs = {}
        for name, job in jobs.items():
            logs[name] = job.result()
            progress(BENCH, f"{name} deck done")
    logs["pump_gain"], logs["pump_noise"] = logs.pop("pump")

    ring = _ring_transient(corner, read_raw(work / "ring.raw"), plan, period, segments)
    edges = _edge_transient(corner, netlist, read_raw(work / "edges.raw"))

    # Hold every ring device at each bias point and every edge device at its crossing
    held = []
    for stage, names in stages.items():
        for name in names:
            nodes, model, parameters = netlist.terminals(RING_TOP, "xvco.xcore", name)
            for point, time in enumerate(ring["bias_times"]):
                voltages = [corner.vdd if node == "vdd" else _value_at(ring["raw"], node, time) for node in nodes]
                held.append(((stage, name, point), voltages, model, parameters))
    for index, stage in enumerate(edges):
        for name, _, _, voltages, model, parameters in stage["devices"]:
            held.append(((index, name), voltages, model, parameters))
    text = run_checked(work, "held_noise", held_device_deck(corner, [item[1:] for item in held]))
    currents = [_printed(text, f"i(vh{index}d)") for index in range(len(held))]
    plot = read_noise_plot(work / "noise_held.raw")
    frequency = plot["frequency"]
    noise = {}
    for index, item in enumerate(held):
        parts = device_noise(plot, f"xh{index}")
        if len(parts) != 1:
            raise BenchError(f"held device {index} has {len(parts)} noise entries")
        noise[item[0]] = next(iter(parts.values())) + (currents[index],)

    spectra = {}
    spectra["ring"] = _ring_spectrum(ring, stages, noise, frequency)
    reference_current = _printed(logs["oscillator_noise"], "iref_vco")
    if not 3e-6 < reference_current < 30e-6:
        raise BenchError(f"iref_vco is {reference_current * 1e6:.3g} uA in the noise deck, so the bias did not start")
    spectra["control"], spectra["bias"], check = _oscillator_spectra(work, ring, stages, frequency)
    progress(BENCH, f"oscillator bias noise through the iref_vco step: {check:.3g} of the route through nb and pb at 1 MHz")
    spectra["pump"], icp_bias = _pump_spectra(work, params, code, logs, frequency)
    spectra["reference"] = _edge_spectrum(edges, noise, "reference", frequency, F_REF)
    spectra["dcc"] = _edge_spectrum(edges, noise, "output", frequency, f_out)

    # Refer each source to the output through the loop
    grid = np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), INTEGRATION_POINTS)
    gain = open_loop(loop, grid)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    omega_out = 2 * math.pi * f_out
    output = {
        "ring": loglog_interp(grid, frequency, spectra["ring"]) * high_pass,
        "control": loglog_interp(grid, frequency, spectra["control"]) * high_pass,
        "bias": (loglog_interp(grid, frequency, spectra["bias"]) * high_pass
                 + omega_out ** 2 * loglog_interp(grid, frequency, icp_bias) / (icp * F_REF) ** 2 * low_pass),
        "pump": omega_out ** 2 * loglog_interp(grid, frequency, spectra["pump"]) / (icp * F_REF) ** 2 * low_pass,
        "filter": _filter_spectrum(corner, params, kvco, grid) * high_pass,
        "reference": omega_out ** 2 * loglog_interp(grid, frequency, spectra["reference"]) * low_pass,
        "dcc": omega_out ** 2 * loglog_interp(grid, frequency, spectra["dcc"]),
    }

    result = {source: integrated_jitter(grid, output[source], f_out) * 1e12 for source in SOURCES}
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    _write_csv(work / "phase_noise.csv", grid, output, corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    progress(BENCH, "estimate (ISF and .noise, not a noisy simulation): "
             + ", ".join(f"{key} {value:.3g} ps" for key, value in result.items()) + f"; {cpu:.0f} CPU s")
    return result


def _pump_runs(work, corner, code, vlock, nodeset):
    """Pump gain deck, then the noise deck started from its reference voltages.

    With up and down on at ff_cold_high, the operating point can settle with almost no reference
    current, so the noise deck is repeated once with a smaller gmin before it fails.
    """
    gain = run_checked(work, "pump_gain", pump_deck(corner, code, vlock, nodeset, False))
    levels = " ".join(f"v(xcp.{node})={_printed(gain, f'v(xcp.{node})'):.6f}" for node in PUMP_CORE)
    for options in ("", ".option gmin=1e-10"):
        noise = run_checked(work, "pump_noise", pump_deck(corner, code, vlock, f"{nodeset} {levels}", True, options))
        current = _printed(noise, "pump_reference")
        if 3e-6 < current < 30e-6:
            return gain, noise
        progress(BENCH, f"iref_cp is {current * 1e6:.3g} uA with up and down on{', retrying' if not options else ''}")
    raise BenchError("the pump noise deck did not find the operating point with the bias running")


def _printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value {name} in the log")
    return float(found[-1])


def _steady_period(corner, raw, period):
    """Period of the ring over its kick-free edges after it has settled."""
    edges = crossings(raw["time"], raw["v(xvco.xcore.n1)"], corner.vdd / 2, "rise")
    edges = edges[edges > RING_START_S]
    if edges.size < 5:
        raise BenchError(f"the ring gave {edges.size} edges between {RING_START_S * 1e9:.0f} and "
                         f"{FIRST_KICK_S * 1e9:.0f} ns")
    measured = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    if abs(measured / period - 1) > 0.03:
        raise BenchError(f"the ring runs at {1e-6 / measured:.1f} MHz at the lock voltage, over 3% from "
                         f"{1e-6 / period:.0f} MHz")
    return measured


def _ring_transient(corner, raw, plan, period, segments):
    """ISF of each ring node, bias-point times and the frequency sensitivities."""
    time = raw["time"]
    level = corner.vdd / 2
    edges = crossings(time, raw["v(xvco.xcore.n1)"], level, "rise")
    edges = edges[edges > RING_START_S]
    baseline = edges[edges < FIRST_KICK_S - period]
    if baseline.size < 6:
        raise BenchError(f"the ring gave {baseline.size} edges before the kicks")
    measured = np.polyfit(np.arange(baseline.size), baseline, 1)[0]
    scatter = np.std(baseline - np.polyval(np.polyfit(np.arange(baseline.size), baseline, 1),
                                           np.arange(baseline.size)))
    progress(BENCH, f"ring at {1e-6 / measured:.1f} MHz before the kicks, edge scatter {scatter * 1e15:.1f} fs")

    kick_edges = edges[edges < segments[0]]
    times = np.array([item[0] for item in plan])
    charges = np.array([item[2] for item in plan])
    phase, sensitivity = kick_response(kick_edges, measured, times, charges, KICK_SETTLE_CYCLES * measured)
    nodes = np.array([item[1] for item in plan])
    isf = []
    for node in range(len(RING_NODES)):
        grid, values = isf_on_grid(phase[nodes == node], sensitivity[nodes == node])
        isf.append(values)
        progress(BENCH, f"ISF of {RING_NODES[node]}: rms {np.sqrt(np.mean(values ** 2)) * 1e12 / 1e15:.4g} ps/fC, "
                        f"mean {np.mean(values) * 1e12 / 1e15:.4g} ps/fC")

    # Take the bias points in the last kick-free cycle before the kicks
    start = baseline[-1]
    bias_times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * measured
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS

    # Frequency and bias-line voltages in each segment
    figures = []
    for start_time in segments:
        window = (start_time + SEGMENT_SETTLE_S, start_time + SEGMENT_S)
        figures.append((_window_frequency(edges, *window), _window_mean(raw, "ring_nb", *window),
                        _window_mean(raw, "xvco.pb", *window)))
    base, nb_run, pb_run, iref_run = figures
    matrix = np.array([[nb_run[1] - base[1], nb_run[2] - base[2]], [pb_run[1] - base[1], pb_run[2] - base[2]]])
    shifts = np.array([nb_run[0] - base[0], pb_run[0] - base[0]])
    if abs(np.linalg.det(matrix)) < 1e-12:
        raise BenchError("the nb and pb steps did not move the bias lines independently")
    per_nb, per_pb = np.linalg.solve(matrix, shifts)
    per_iref = (iref_run[0] - base[0]) / IREF_STEP_A
    if abs(base[0] * period - 1) > 0.03:
        raise BenchError(f"the ring runs at {base[0] / 1e6:.1f} MHz at the lock voltage, over 3% from "
                         f"{1e-6 / period:.0f} MHz")
    progress(BENCH, f"ring {base[0] / 1e6:.1f} MHz, df/dv(nb) {per_nb / 1e9:.3g} GHz/V, df/dv(pb) {per_pb / 1e9:.3g} "
                    f"GHz/V, df/di(iref_vco) {per_iref * 1e-6 / 1e6:.3g} MHz/uA")
    return {"raw": raw, "f0": base[0], "isf": isf, "grid": grid, "bias_times": bias_times,
            "bias_phases": bias_phases, "per_nb": per_nb, "per_pb": per_pb, "per_iref": per_iref}


def _ring_spectrum(ring, stages, noise, frequency):
    """Open-loop phase noise S_phi (rad^2/Hz) of the ring from its own devices."""
    grid = ring["grid"]
    total = np.zeros(frequency.size)
    for stage, names in stages.items():
        thermal, flicker = [], []
        for name in names:
            white = np.array([noise[(stage, name, point)][0] for point in range(BIAS_POINTS)])
            low = np.array([noise[(stage, name, point)][1] for point in range(BIAS_POINTS)])
            thermal.append(periodic_on_grid(ring["bias_phases"], white, grid))
            flicker.append(periodic_on_grid(ring["bias_phases"], low, grid))
        total += 2 * ring_phase_noise(frequency, ring["f0"], ring["isf"][stage - 1], thermal, flicker)
    return total


def oscillator_source(device, stages):
    """Where a noise source of the oscillator decks belongs: ring, control, bias or None.

    Every oscillator device off the ring stages is on the control path, the floor filter
    included. The ring's own devices are counted from the ISF instead.
    """
    owner, _, leaf = device.lower().partition(".")
    if owner == "xvco":
        ring = {"xcore." + name for names in stages.values() for name in names}
        return "ring" if leaf in ring else "control"
    return "bias" if owner == "xbias" else None


def _oscillator_spectra(work, ring, stages, frequency):
    """Phase noise of the ring from its control path and from iref_vco, rad^2/Hz."""
    plots = {name: read_noise_plot(work / f"noise_{name}.raw") for name in ("nb", "pb", "diff", "iref")}
    for name, plot in plots.items():
        if not np.allclose(plot["frequency"], frequency):
            raise BenchError(f"noise plot {name} has another frequency grid")
    nb, pb, diff = (device_noise(plots[name], "") for name in ("nb", "pb", "diff"))
    a, b = ring["per_nb"], ring["per_pb"]
    control = np.zeros(frequency.size)
    through_lines = np.zeros(frequency.size)
    for device in nb:
        s_nb, s_pb, s_diff = (sum(part[device]) for part in (nb, pb, diff))
        cross = (s_nb + s_pb - s_diff) / 2
        frequency_noise = a ** 2 * s_nb + b ** 2 * s_pb + 2 * a * b * cross
        source = oscillator_source(device, stages)
        if source == "control":
            control += frequency_noise
        elif source == "bias":
            through_lines += frequency_noise

    # The bias references reach the ring through nb and pb, which sees the floor filter.
    # The route through the iref step, which cannot see that filter, is kept as a check.
    iref = device_noise(plots["iref"], "xbias")
    current = sum(sum(parts) for parts in iref.values())
    through_iref = ring["per_iref"] ** 2 * current
    bias = through_lines
    check = float(np.interp(6, np.log10(frequency), through_iref / np.maximum(bias, 1e-300)))
    return control / frequency ** 2, bias / frequency ** 2, check


def _pump_spectra(work, params, code, logs, frequency):
    """Time-averaged pump output current noise in lock, and the part of iref_cp seen through the offset, A^2/Hz."""
    sensitivity = _printed(logs["pump_gain"], "pump_gain")
    up = _printed(logs["pump_gain"], "pump_up")
    if abs(up / params.icp(code) - 1) > 0.25:
        raise BenchError(f"the pump deck gives {up * 1e6:.3g} uA at code {code}, the parameters "
                         f"{params.icp(code) * 1e6:.3g} uA")
    if not 0 < sensitivity < 100:
        raise BenchError(f"pump current moved by {sensitivity:.3g} A/A of iref_cp, which is not a mirror gain")
    pump = device_noise(read_noise_plot(work / "noise_pump.raw"), "xcp")
    reference = device_noise(read_noise_plot(work / "noise_icp.raw"), "xbias")
    duty = params.reset_pulse_s * F_REF
    offset_duty = abs(params.offset(code)) * F_REF
    progress(BENCH, f"pump dIcp/diref {sensitivity:.3g}, reset duty {duty:.4f}, offset duty {offset_duty:.4f}")
    thermal = sum(parts[0] for parts in pump.values())
    flicker = sum(parts[1] for parts in pump.values())
    output = duty * thermal + duty ** 2 * flicker
    reference_thermal = sum(parts[0] for parts in reference.values())
    reference_flicker = sum(parts[1] for parts in reference.values())
    through_offset = sensitivity ** 2 * (offset_duty * reference_thermal + offset_duty ** 2 * reference_flicker)
    return output, through_offset


def _filter_spectrum(corner, params, kvco, grid):
    """Open-loop phase noise of the ring from 4kTR of the filter resistor, rad^2/Hz."""
    kelvin = corner.temp + 273.15
    omega = 2 * math.pi * grid
    series = params.c1_f * params.c2_f / (params.c1_f + params.c2_f)
    divider = params.c1_f / (params.c1_f + params.c2_f) / np.abs(1 + 1j * omega * params.r_ohm * series)
    return 4 * BOLTZMANN * kelvin * params.r_ohm * (kvco * divider) ** 2 / grid ** 2


def _channel(model):
    model = model.lower()
    return "pfet" if "pfet" in model else ("nfet" if "nfet" in model else None)


def ring_devices(netlist):
    """Devices of each ring stage: the inverter on its node and the starving devices in series with it.

    A stage's inverter is every MOS with a drain or source on the stage node and its gate on the
    node before it. Each inverter side either meets its rail directly or meets a net that only a
    device gated by pb (PMOS) or nb (NMOS) joins to that rail. Every stage needs both inverter
    sides and at least one starving device, so a netlist that does not read as a starved ring fails.
    """
    devices = netlist.devices.get(RING_CORE)
    if not devices:
        raise BenchError(f"no subcircuit {RING_CORE} in the netlist")
    ports = netlist.ports[RING_CORE]
    live = {name: (nodes, _channel(model)) for name, (nodes, model, _) in devices.items()
            if _channel(model) and len({nodes[0], nodes[1], nodes[2]}) > 1}
    found = {}
    for stage, node in enumerate(RING_NODES, start=1):
        previous = RING_NODES[stage - 2]
        inverter = [name for name, (nodes, _) in live.items() if nodes[1] == previous and node in (nodes[0], nodes[2])]
        starving = []
        for channel, (gate, rail) in RING_SIDES.items():
            side = [name for name in inverter if live[name][1] == channel]
            if not side:
                raise BenchError(f"{RING_CORE}: no {channel} on {node} with its gate on {previous}")
            inner = {live[name][0][2] if live[name][0][0] == node else live[name][0][0] for name in side} - {rail}
            for net in sorted(inner):
                if net in ports:
                    raise BenchError(f"{RING_CORE}: the {channel} side of {node} meets port {net}, not {rail}")
                feeders = [name for name, (nodes, kind) in live.items() if kind == channel and nodes[1] == gate
                           and {nodes[0], nodes[2]} == {net, rail}]
                if not feeders:
                    raise BenchError(f"{RING_CORE}: nothing gated by {gate} feeds {net} under {node} from {rail}")
                strays = [name for name, (nodes, _) in live.items() if net in (nodes[0], nodes[2])
                          and name not in side and name not in feeders]
                if strays:
                    raise BenchError(f"{RING_CORE}: {net} under {node} also joins {', '.join(sorted(strays))}")
                starving += feeders
        if not starving:
            raise BenchError(f"{RING_CORE}: stage {stage} is not starved on either side")
        found[stage] = sorted(inverter) + sorted(set(starving))
    return found


def integrator_devices(netlist, output):
    """Devices of the DCC integrator that carry current into one output at its crossing.

    These are the devices with a drain or source on the output, and the bias-mirror
    tails under their sources, so the switch tail is counted on both outputs
    because either switch may conduct at the crossing.
    """
    devices = netlist.devices.get(INTEGRATOR)
    if not devices:
        raise BenchError(f"no subcircuit {INTEGRATOR} in the netlist")
    output = output.lower()
    ports = netlist.ports[INTEGRATOR]
    direct = [name for name, (nodes, _, _) in devices.items() if output in (nodes[0], nodes[2])]
    sources = {node for name in direct for node in (devices[name][0][0], devices[name][0][2])
               if node != output and node not in ports}
    tails = [name for name, (nodes, _, _) in devices.items()
             if sources & {nodes[0], nodes[2]} and nodes[1] == INTEGRATOR_BIAS and name not in direct]
    if not direct or not tails:
        raise BenchError(f"{INTEGRATOR} has no devices on {output} or no tail under them")
    return [(name, 1) for name in direct + tails]


def _edge_stages(netlist):
    """(chain, group, instance, single node, pair or None, direction, devices) for every edge stage."""
    for chain, (group, stages) in CHAINS.items():
        for instance, node, direction, devices in stages:
            if isinstance(node, tuple):
                for single, output in zip(node, ("outp", "outn")):
                    yield chain, group, instance, single, node, None, integrator_devices(netlist, output)
            else:
                yield chain, group, instance, node, None, direction, devices


def _ring_saves(netlist, stages):
    """Ring nodes, bias lines and every net of the ring's devices."""
    nodes = {f"xvco.xcore.{node}" for node in RING_NODES} | {"ring_nb", "xvco.pb"}
    for names in stages.values():
        for name in names:
            nodes.update(netlist.terminals(RING_TOP, "xvco.xcore", name)[0])
    return sorted(node for node in nodes if node not in ("0", "vdd"))


def _edge_saves(netlist, top):
    nodes = {"ref", "ckp", "ckn", "fb", "out"}
    for _, _, instance, node, _, _, devices in _edge_stages(netlist):
        nodes.add(node)
        for name, _ in devices:
            nodes.update(netlist.terminals(top, instance, name)[0])
    return sorted(node for node in nodes if node not in ("0", "vdd"))


def _edge_transient(corner, netlist, raw):
    """Crossing, slopes, ramp and held devices of every stage of the edge chains."""
    time = raw["time"]
    level = corner.vdd / 2
    fb = crossings(time, raw["v(fb)"], level, "rise")
    out = crossings(time, raw["v(out)"], level, "rise")
    fb, out = fb[fb > EDGE_SETTLE_S], out[out > EDGE_SETTLE_S]
    if fb.size < 1 or out.size < 1:
        raise BenchError(f"the edge deck gave {fb.size} fb and {out.size} output rising edges after settling")
    ends = {"refbuf": REFERENCE_EDGE_S + 2e-9, "divider": fb[0] + 1e-12, "output": out[0] + 1e-12}

    # Walk each chain back from its last stage, each crossing the last one before the next stage's
    stages = []
    entries = list(_edge_stages(netlist))
    pair_crossing = {}
    for chain, group, instance, node, pair, direction, devices in reversed(entries):
        before = ends[chain]
        if pair is not None:
            if pair not in pair_crossing:
                wave = raw[f"v({pair[0]})"] - raw[f"v({pair[1]})"]
                crossing, _ = _last_crossing(time, wave, 0.0, None, before)
                pair_crossing[pair] = (crossing, _ramp(time, wave, crossing)[0])
            crossing, slope_edge = pair_crossing[pair]
            slope, ramp = _ramp(time, raw[f"v({node})"], crossing)
        else:
            crossing, _ = _last_crossing(time, raw[f"v({node})"], level, direction, before)
            slope, ramp = _ramp(time, raw[f"v({node})"], crossing)
            slope_edge = slope
        ends[chain] = crossing
        held = []
        for name, gain in devices:
            nets, model, parameters = netlist.terminals(EDGE_INSTANCES, instance, name)
            voltages = [corner.vdd if net == "vdd" else _value_at(raw, net, crossing) for net in nets]
            direction_sign = 1 if nets[0] == node else (-1 if nets[2] == node else 0)
            held.append((name, gain, direction_sign, voltages, model, parameters))
        stages.append({"chain": chain, "group": group, "node": node, "crossing": crossing, "slope": slope,
                       "ramp": ramp, "slope_edge": slope_edge, "devices": held})
    stages.reverse()
    return stages


def _edge_spectrum(stages, noise, group, frequency, edge_rate):
    """Time noise density (s^2/Hz) of the edges of one group, its white part aliased at the edge rate."""
    variance = 0.0
    low = np.zeros(frequency.size)
    for index, stage in enumerate(stages):
        if stage["group"] != group:
            continue
        net_current = sum(sign * noise[(index, name)][2] for name, _, sign, *_ in stage["devices"])
        if net_current * stage["slope"] <= 0:
            raise BenchError(f"held currents at {stage['node']} ({net_current:.3g} A) disagree with its slope")
        # A charge on one side of a differential pair moves the crossing by that side's slope over the pair's
        effective = net_current * stage["slope_edge"] / stage["slope"]
        progress(BENCH, f"{stage['chain']} {stage['node']}: slope {stage['slope'] / 1e9:.3g} V/ns, "
                        f"ramp {stage['ramp'] * 1e12:.1f} ps, {net_current / stage['slope'] * 1e15:.1f} fF")
        for name, gain, *_ in stage["devices"]:
            thermal, flicker, _ = noise[(index, name)]
            white, slow = edge_timing(float(np.median(thermal)), flicker, stage["ramp"], effective, gain)
            variance += white
            low += slow
    progress(BENCH, f"{group} edges: {math.sqrt(variance) * 1e15:.1f} fs rms each")
    return white_edge_noise(variance, edge_rate) + low


def _write_csv(path, grid, output, corner):
    with open(path, "w", newline="") as handle:
        handle.write(f"# phase noise estimate by source at corner {corner.name}, from the ISF and .noise, "
                     "not from a noisy simulation\n")
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{source}_dbc_hz" for source in SOURCES] + ["total_dbc_hz"])
        total = sum(output[source] for source in SOURCES)
        for index, offset in enumerate(grid):
            row = [f"{offset:.6e}"]
            for values in [output[source] for source in SOURCES] + [total]:
                row.append(f"{10 * math.log10(max(values[index] / 2, 1e-300)):.3f}")
            writer.writerow(row)
