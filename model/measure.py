"""Block measurements for the loop model."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from benches.spicerun import (BenchError, bits, divider_state, progress, ring_kick, run_ngspice_timed, time_points,
                              values)
from model import MeasurementError
from model.calibration import calibrate
from model.parameters import BANDS, CODES, TAPS, ModelParameters
from model.rawfile import read_raw
from model.waveform import crossings

# Keep gminsteps at 1, which is ngspice's dynamic gmin stepping. More steps select the spice3
# stepping, which fails on bias_cgm and falls through to a transient operating point that can
# settle in a wrong state (ladder taps in reverse order at ff_cold_high).
ITERATION_LIMITS = ".option itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=20"
OP_FAILURE = re.compile(r"(?im)^.*(source stepping failed|transient op started).*$")

F_REF = 50e6
REF_PERIOD = 1 / F_REF
OFFSET_CODES = (1, 2, 3, 4, 5, 6)
RESET_PULSE_CODE = 5

# Decks that run side by side beside the main thread (the band map runs its two halves together)
MEASURE_WORKERS = 3

# DCC integrator pump inputs, held at the common mode that the dcc bench settles to
DCC_COMMON_FRACTION = 0.885 / 1.8

# Band map
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.03
# The guesses at vhi fall up to 29% low below band 15 (tt, 1.89 V, 125 C), so the lower bands' step has
# this margin
LOWER_STEP_MARGIN = 1.3
SIZING_STEP = 10e-12
WINDOW_PERIODS = 4
WINDOW_MARGIN = 1.15
FREQUENCY_TOLERANCE = 5e-4
# A released ring runs within 2e-4 of its frequency from its first cycles, and a vctrl step
# settles in under 5 ns at tt (band 0), so these hold about twice what was measured
SETTLE_START = 10e-9
SETTLE_VCTRL = 8e-9
SETTLE_BAND = 4e-9
SETTLE_BAND_BIT = 2e-9
# At ss and -40 C some windows still drift 10 ns after a start or a band change, so a window that is
# measured again settles this long
RETRY_SETTLE = 40e-9
CONTROL_EDGE = 0.2e-9

# Phase detector decks
REF_START = 5e-9
OFFSET_LAG = 100e-12
OFFSET_SETTLE_CYCLES = 1
WINDOW_CODE = 3
WINDOW_COARSE = np.arange(0.25e-9, 2.01e-9, 0.25e-9)
WINDOW_SPLIT = 5
WINDOW_ROUNDS = 3
INWIN_READ_AT = 10e-9

# Divider and preset decks
DIVIDER_RATIO_BITS = {"p3": 1, "p2": 0, "p1": 0, "p0": 0, "ext": 0}
DIVIDER_CLOCK = 1.2e9
PRESET_STEP_AT = 20e-9
PRESET_RUN = 0.6e-6
PRESET_FIT_FROM = 0.3
PRESET_FIT_TO = 0.02

# The default truncation error places PFD and pump edges several ps off, moves a cycle's charge by
# 0.3 fC and, with 0.5 ns steps, lets the in-window sampler read a 1.25 ns lead as in window
EDGE_OPTIONS = "trtol=1"

BIAS_OUTPUTS = ("iref_vco", "iref_cp", "ib_int1", "ib_int2", "ib_pump", "ib_dacp", "ib_dacn")


def say(text):
    progress("measure", text)


# Deck plumbing

class DeckLog:
    """CPU seconds and time points of every deck run."""

    def __init__(self, corner):
        self.corner = corner
        self.decks = {}

    def run(self, name, deck, transient=True):
        text, cpu = run_ngspice_timed(self.corner.work, name, deck)
        failed = OP_FAILURE.search(text)
        if failed:
            raise BenchError(f"{name}: the operating point did not converge ({failed.group(0).strip()})")
        points = time_points(text) if transient else 0
        self.decks[name] = {"time_points": points, "cpu_s": round(cpu, 2)}
        say(f"{name}: {points} time points, {cpu:.1f} CPU s" if transient else f"{name}: {cpu:.1f} CPU s")
        return text

    def total_cpu(self):
        return sum(deck["cpu_s"] for deck in self.decks.values())


def deck(corner, title, body, control, hierarchy=(), options=""):
    return f"""* {title}
{corner.includes(*hierarchy)}
vsupply vdd 0 {corner.vdd}
{body}
.option method=trap klu {options}
{ITERATION_LIMITS}
.control
set num_threads=1
{control}
.endc
.end
"""


def bias(used):
    """bias_cgm with pd low, and a consumer diode on every current output that no block takes."""
    lines = ["vpd pd 0 0",
             "xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi 0 0 0 0 0 vdd 0 bias_cgm"]
    for name in BIAS_OUTPUTS:
        if name not in used:
            lines.append(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 "
                         "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode input of the receiving block")
    return "\n".join(lines)


def pwl(points):
    """A PWL source value from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(initial, changes, edge):
    """(time, value) pairs of a level that ramps to each new value over edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        if time <= points[-1][0]:
            raise MeasurementError(f"level changes must come in order, {time:.4g} s is too early")
        points += [(time, level), (time + edge, value)]
        level = value
    return points


def raw_vector(raw, name):
    try:
        return raw[name]
    except KeyError as missing:
        raise BenchError(str(missing)) from None


# Ladder

def ladder_taps(corner, log):
    """vlo, vmid and vhi of bias_cgm at its operating point, the preset switches open."""
    body = f"""{bias(())}
{corner.levels({"preset_en": 0, "preset_sel1": 0, "preset_sel0": 1})}
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd 0 loop_filter
rhold vctrl 0 1g $ DC path for the open filter node"""
    control = """op
let ladder_lo = v(vlo)
let ladder_mid = v(vmid)
let ladder_hi = v(vhi)
print ladder_lo ladder_mid ladder_hi"""
    text = log.run("ladder", deck(corner, "preset ladder taps", body, control), transient=False)
    taps = [values(text, f"ladder_{name}")[-1] for name in ("lo", "mid", "hi")]
    for tap, fraction in zip(taps, (0.25, 0.5, 0.75)):
        if abs(tap / (fraction * corner.vdd) - 1) > 0.1:
            raise BenchError(f"ladder taps {taps} are not near 0.25, 0.5 and 0.75 of vdd")
    say("ladder taps " + ", ".join(f"{name} {v:.4f} V" for name, v in zip(TAPS, taps)))
    return taps


# Band map

@dataclass
class Segment:
    band: int
    tap: int
    start: float
    measure_from: float
    stop: float


def band_guesses(f_band0, f_band15, tap_ratio):
    """Frequency guess of every band at each tap.

    The period is taken as linear in the band code, because the binary bank adds one unit
    capacitor to each ring node for each code step below 15. Every tap is scaled by band 15's
    own tuning ratio. The lower bands tune over a wider ratio, so their guesses fall low and
    their windows long.
    """
    if not (f_band0 > 0 and f_band15 > f_band0 and tap_ratio > 1):
        raise MeasurementError(f"band 15 must be faster than band 0 and tune upwards, got {f_band0:.4g} Hz, "
                               f"{f_band15:.4g} Hz and a ratio of {tap_ratio:.4g}")
    low = 1 / np.linspace(1 / f_band0, 1 / f_band15, BANDS)
    scale = 1 + (tap_ratio - 1) * np.arange(len(TAPS)) / (len(TAPS) - 1)
    return np.outer(low, scale)


def band_schedule(guesses, start=0.0, order=None, least_settle=0.0):
    """Segments of every band at each tap in turn, the bands in alternating order, or of the (band, tap) pairs of order.

    Holding vctrl through a whole sweep leaves two vctrl steps in the run, so most segments
    follow a band change, which settles in a few cycles. No segment settles for less than
    least_settle.
    """
    guesses = np.asarray(guesses, dtype=np.float64)
    if guesses.shape != (BANDS, len(TAPS)) or not np.isfinite(guesses).all() or np.any(guesses <= 0):
        raise MeasurementError("the schedule needs a positive frequency guess for each band and tap")
    if order is None:
        order = [(band, tap) for tap in range(len(TAPS))
                 for band in (range(BANDS) if tap % 2 == 0 else reversed(range(BANDS)))]
    segments = []
    time = start
    previous = None
    for band, tap in order:
        if previous is None:
            settle = SETTLE_START
        elif previous.tap != tap:
            settle = SETTLE_VCTRL
        else:
            # A change of a higher band bit switches more capacitance and settles longer
            settle = SETTLE_BAND + SETTLE_BAND_BIT * ((previous.band ^ band).bit_length() - 1)
        settle = max(settle, least_settle)
        # One more period than is measured, since the window starts at an arbitrary phase
        window = WINDOW_MARGIN * (WINDOW_PERIODS + 1) / guesses[band][tap]
        previous = Segment(band, tap, time, time + settle, time + settle + window)
        segments.append(previous)
        time = previous.stop
    return segments


def window_frequency(edges, start, stop, group=4):
    """Frequency from the rising edges in [start, stop], the relative difference of its halves, and the periods used.

    Periods are counted in whole groups, and group must be even because the first divider
    cell loads alternate cycles differently.
    """
    edges = np.asarray(edges, dtype=np.float64)
    if edges.ndim != 1 or not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be finite and rising")
    if group < 2 or group % 2:
        raise MeasurementError(f"periods must be counted in even groups, got {group}")
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = group * ((inside.size - 1) // group)
    if periods < group:
        raise MeasurementError(f"{max(inside.size - 1, 0)} periods in [{start:.4e}, {stop:.4e}] s, "
                               f"at least {group} are needed")
    inside = inside[:periods + 1]
    half = periods // 2
    frequency = periods / (inside[-1] - inside[0])
    first = half / (inside[half] - inside[0])
    second = half / (inside[-1] - inside[half])
    return float(frequency), float(abs(first - second) / frequency), int(periods)


def segment_frequency(edges, start, stop, least_periods=WINDOW_PERIODS, tolerance=FREQUENCY_TOLERANCE, group=4):
    """Frequency from the rising edges in [start, stop], and the relative difference of its halves.

    The window must hold least_periods, and its two halves must agree within tolerance.
    """
    frequency, difference, periods = window_frequency(edges, start, stop, group)
    problem = window_problem(start, stop, difference, periods, least_periods, tolerance)
    if problem:
        raise MeasurementError(problem)
    return frequency, difference


def window_problem(start, stop, difference, periods, least_periods=WINDOW_PERIODS, tolerance=FREQUENCY_TOLERANCE):
    """Why a measured window cannot be trusted, or an empty string."""
    if periods < least_periods:
        return f"{periods} periods in [{start:.4e}, {stop:.4e}] s, at least {least_periods} are needed"
    if difference > tolerance:
        return f"the frequency moved by {difference:.3%} within [{start:.4e}, {stop:.4e}] s"
    return ""


def window_results(edges, segments):
    """(frequency, half difference, periods) of each segment's window, None where it holds fewer than two periods.

    A window too short for a group of four periods is measured in groups of two, so that a
    band slower than its guess still gives a frequency.
    """
    results = []
    for segment in segments:
        try:
            results.append(window_frequency(edges, segment.measure_from, segment.stop))
        except MeasurementError:
            try:
                results.append(window_frequency(edges, segment.measure_from, segment.stop, group=2))
            except MeasurementError:
                results.append(None)
    return results


def map_frequencies(measured):
    """Frequency of every band and tap, the worst half difference, and the windows that cannot be trusted.

    measured holds a (segment, result) pair for every band and tap. A short or drifting window
    still gives its frequency, so that the map can be reported before the bench fails on it.
    """
    freqs = [[0.0] * len(TAPS) for _ in range(BANDS)]
    worst = 0.0
    problems = []
    for segment, result in measured:
        where = f"band {segment.band} at {TAPS[segment.tap]}"
        if result is None:
            raise BenchError(f"{where}: fewer than 2 periods in [{segment.measure_from:.4e}, {segment.stop:.4e}] s")
        frequency, difference, periods = result
        freqs[segment.band][segment.tap] = frequency
        worst = max(worst, difference)
        problem = window_problem(segment.measure_from, segment.stop, difference, periods)
        if problem:
            problems.append(f"{where}: {problem}")
    return freqs, worst, problems


def oscillator_deck(corner, name, segments, taps, step):
    """Bias, ring, splitter, first divider cell and first DCC integrator, with the band and vctrl stepped."""
    first = segments[0]
    band_sources = []
    for bit in range(4):
        level = lambda band: corner.vdd * ((band >> bit) & 1)  # noqa: E731
        changes = [(segment.start, level(segment.band)) for segment in segments[1:]]
        band_sources.append(f"vband{bit} band{bit} 0 {pwl(steps(level(first.band), changes, CONTROL_EDGE))}")
    changes = [(segment.start, taps[segment.tap]) for segment in segments[1:]]
    vctrl = pwl(steps(taps[first.tap], changes, CONTROL_EDGE))
    common = DCC_COMMON_FRACTION * corner.vdd
    body = f"""{bias(("iref_vco", "ib_int1"))}
{chr(10).join(band_sources)}
vctrl vctrl 0 {vctrl}
* ring held stopped through the operating point and released at 0.5 ns
ven en 0 pwl(0 0 0.5n 0 0.6n {corner.vdd})
xvco vctrl band3 band2 band1 band0 en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vco_out ckp ckn vdd 0 splitter
xdiv1 ckp 0 0 div2 fb vdd 0 div_cell
cdiv2 div2 0 15f $ clock input of divider cell 2
cfb fb 0 10f $ PFD and counter inputs on fb
xint ckp ckn intp intn vcp vcn ib_int1 vdd 0 dcc_integrator
vcp vcp 0 {common:.4f}
vcn vcn 0 {common:.4f}
.ic {ring_kick("xvco", corner.vdd)}"""
    control = f"""save v(ckp) i(vctrl)
tran {step:.4e} {segments[-1].stop:.4e} 0 {step:.4e}
write {name}.raw
rusage all"""
    return deck(corner, f"oscillator {name}", body, control)


def run_segments(corner, log, name, segments, taps, step):
    log.run(name, oscillator_deck(corner, name, segments, taps, step))
    raw = read_raw(corner.work / f"{name}.raw")
    time = raw_vector(raw, "time")
    edges = crossings(time, raw_vector(raw, "v(ckp)"), corner.vdd / 2, "rise")
    return raw, edges


def band_map(corner, log, taps):
    """Oscillator frequency of every band at the three ladder taps, in one transient for each half of the bands.

    A short run at the corners of the map sizes the steps and the windows of the main runs,
    and a further run measures again any window that came out short or drifting.
    The windows that cannot be trusted come back as a list of problems instead of an
    error, so that the bench reports the map before it fails on them.
    """
    sizing = []
    # Each window holds at least three periods of the slowest crossing of the corners (band 15 at vlo
    # 729 MHz and band 0 at vlo 132 MHz, ss, 1.71 V, -40 C)
    for band, tap, settle, window in ((15, 2, 4e-9, 3e-9), (15, 0, 6e-9, 5e-9), (0, 0, 6e-9, 24e-9)):
        begin = sizing[-1].stop if sizing else 1e-9
        sizing.append(Segment(band, tap, begin, begin + settle, begin + settle + window))
    _, edges = run_segments(corner, log, "band_sizing", sizing, taps, SIZING_STEP)
    try:
        top, fast_low, slow_low = (segment_frequency(edges, s.measure_from, s.stop, least_periods=2,
                                                     tolerance=0.05, group=2)[0] for s in sizing)
    except MeasurementError as error:
        raise BenchError(f"band sizing run: {error}") from None
    say(f"sizing: band 15 {fast_low / 1e6:.0f} to {top / 1e6:.0f} MHz, band 0 at vlo {slow_low / 1e6:.0f} MHz")

    # Step each half of the bands at every tap in its own run, at the step of its own fastest band
    # One run at band 15's step spent four times the steps a cycle needed on band 0.
    step = 1 / (STEPS_PER_CYCLE * top * STEP_MARGIN)
    guesses = band_guesses(slow_low, fast_low, top / fast_low)

    def map_half(name, bands):
        order = [(band, tap) for tap in range(len(TAPS))
                 for band in (bands if tap % 2 == 0 else reversed(bands))]
        if BANDS - 1 in bands:
            half_step = step
        else:
            half_step = 1 / (STEPS_PER_CYCLE * guesses[bands[-1]][-1] * LOWER_STEP_MARGIN * STEP_MARGIN)
        segments = band_schedule(guesses, start=1e-9, order=order)
        say(f"{name}: {len(segments)} segments, {segments[-1].stop * 1e9:.0f} ns at {half_step * 1e12:.2f} ps")
        raw, edges = run_segments(corner, log, name, segments, taps, half_step)
        results = window_results(edges, segments)

        # Run the half again at a finer step if its fastest band beat the guess by more than the margin
        fastest = max((result[0] for result in results if result), default=0.0)
        if fastest > 0 and half_step > 1 / (STEPS_PER_CYCLE * fastest):
            half_step = 1 / (STEPS_PER_CYCLE * fastest * STEP_MARGIN)
            say(f"{name}: {fastest / 1e6:.0f} MHz needs a finer step, run again at {half_step * 1e12:.2f} ps")
            raw, edges = run_segments(corner, log, f"{name}_fine", segments, taps, half_step)
            results = window_results(edges, segments)
        fastest = max((result[0] for result in results if result), default=0.0)
        coarse = []
        if fastest > 0 and half_step > 1 / (STEPS_PER_CYCLE * fastest):
            coarse.append(f"{name}: the step {half_step * 1e12:.2f} ps is under {STEPS_PER_CYCLE} a cycle "
                          f"at {fastest / 1e6:.0f} MHz")
        running = {f"{pair}_b{bands[0]}_{bands[-1]}": c
                   for pair, c in input_charge_capacitance(raw, segments, taps).items()}
        return list(zip(segments, results)), running, coarse

    # The two halves are independent runs, so they run side by side
    measured, running_c, coarse = [], {}, []
    with ThreadPoolExecutor(max_workers=2) as pool:
        halves = [pool.submit(map_half, name, bands)
                  for name, bands in (("band_map_low", range(BANDS // 2)), ("band_map_high", range(BANDS // 2, BANDS)))]
        for half in halves:
            half_measured, half_running, half_coarse = half.result()
            measured += half_measured
            running_c.update(half_running)
            coarse += half_coarse

    # Measure again, each after the longer retry settling time, the windows that came out short or drifting
    # A map whose period is not linear in the code (a crossing corner, a wrong bit order) makes some
    # windows shorter than their guess and some band changes longer than their settling time.
    again = [index for index, (segment, result) in enumerate(measured)
             if result is None or window_problem(segment.measure_from, segment.stop, result[1], result[2])]
    if again:
        for index in again:
            segment, result = measured[index]
            guesses[segment.band][segment.tap] = result[0] if result else guesses[segment.band][segment.tap] / 4
        order = [(measured[index][0].band, measured[index][0].tap) for index in again]
        retry = band_schedule(guesses, start=1e-9, order=order, least_settle=RETRY_SETTLE)
        say(f"band map: {len(retry)} windows measured again over {retry[-1].stop * 1e9:.0f} ns")
        _, retry_edges = run_segments(corner, log, "band_map_retry", retry, taps, step)
        for index, segment, result in zip(again, retry, window_results(retry_edges, retry)):
            measured[index] = (segment, result)

    freqs, worst, problems = map_frequencies(measured)
    problems += coarse
    for band, row in enumerate(freqs):
        say(f"band {band:2d}: " + ", ".join(f"{f / 1e6:7.1f}" for f in row) + " MHz")
    say(f"window halves agree within {worst:.4%}")

    # Judge the step and the windows only after the map is out, so a failing map is still seen
    fastest = max(max(row) for row in freqs)
    if again and step > 1 / (STEPS_PER_CYCLE * fastest):
        problems.append(f"the step {step * 1e12:.2f} ps is under {STEPS_PER_CYCLE} a cycle at {fastest / 1e6:.0f} MHz")
    for problem in problems:
        say(f"band map: {problem}")
    return freqs, worst, problems, running_c


def input_charge_capacitance(raw, segments, taps):
    """Capacitance of the running oscillator's control input over each vctrl step, by tap pair.

    The charge is taken from the start of the measuring window before the step to the end
    of the one after it. Both windows are in steady oscillation and the gate draws no DC
    current, so the ring's own kickback cancels.
    """
    time = raw_vector(raw, "time")
    current = raw_vector(raw, "i(vctrl)")
    found = {}
    for before, after in zip(segments, segments[1:]):
        if before.tap == after.tap:
            continue
        inside = (time >= before.measure_from) & (time <= after.stop)
        charge = np.trapezoid(current[inside], time[inside])
        pair = f"{TAPS[min(before.tap, after.tap)]}_{TAPS[max(before.tap, after.tap)]}"
        found[pair] = float(-charge / (taps[after.tap] - taps[before.tap]))
    if not found:
        raise BenchError("the band map has no vctrl step")
    return found


# Pump

def pump_currents(corner, log, vout):
    """Up and down currents of every code into an output held at vout."""
    controls = {"cp_en": 1, **bits("icp", 0)}
    body = f"""{bias(("iref_cp",))}
{corner.levels(controls)}
vup up 0 0
vupb upb 0 {corner.vdd}
vdn dn 0 0
vdnb dnb 0 {corner.vdd}
vout out 0 {vout:.5f}
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp out vdd 0 cp"""
    control = []
    for code in range(1, CODES):
        control += [f"alter vicp{bit} dc={corner.vdd * value}" for bit, value in
                    ((bit, (code >> bit) & 1) for bit in range(4))]
        control += [f"alter vup dc={corner.vdd}", "alter vupb dc=0", "op", f"let pump_up_{code} = i(vout)",
                    f"print pump_up_{code}",
                    "alter vup dc=0", f"alter vupb dc={corner.vdd}", f"alter vdn dc={corner.vdd}", "alter vdnb dc=0",
                    "op", f"let pump_dn_{code} = -i(vout)", f"print pump_dn_{code}",
                    "alter vdn dc=0", f"alter vdnb dc={corner.vdd}"]
    text = log.run("pump", deck(corner, "pump currents", body, "\n".join(control)), transient=False)
    up = [0.0] + [values(text, f"pump_up_{code}")[-1] for code in range(1, CODES)]
    dn = [0.0] + [values(text, f"pump_dn_{code}")[-1] for code in range(1, CODES)]
    for name, currents in (("up", up), ("down", dn)):
        if not all(high > low for low, high in zip(currents, currents[1:])):
            raise BenchError(f"pump {name} currents do not rise with the code: {currents}")
    say("pump up, uA: " + " ".join(f"{i * 1e6:.2f}" for i in up[1:]))
    say("pump dn, uA: " + " ".join(f"{i * 1e6:.2f}" for i in dn[1:]))
    return up, dn


# Filter

def filter_values(corner, log, vmid):
    """R, C1 and C2 fitted to the admittance of loop_filter with its preset switches open."""
    body = f"""{bias(())}
{corner.levels({"preset_en": 0, "preset_sel1": 0, "preset_sel0": 1})}
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd 0 loop_filter
vdrive vctrl 0 dc {vmid:.5f} ac 1"""
    control = """ac dec 20 10k 1g
let admittance = -i(vdrive)
wrdata filter_ac.txt real(admittance) imag(admittance)"""
    log.run("filter", deck(corner, "loop filter admittance", body, control), transient=False)
    try:
        data = np.loadtxt(corner.work / "filter_ac.txt")
    except (OSError, ValueError) as error:
        raise BenchError(f"filter_ac.txt: {error}") from None
    if data.ndim != 2 or data.shape[1] < 4:
        raise BenchError("filter_ac.txt does not hold frequency, real and imaginary columns")
    r, c1, c2 = fit_filter(2 * np.pi * data[:, 0], data[:, 1] + 1j * data[:, 3])
    say(f"filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return r, c1, c2


def fit_filter(omega, admittance, tolerance=0.05):
    """R, C1 and C2 of R + C1 in parallel with C2, by least squares on the relative error."""
    omega = np.asarray(omega, dtype=np.float64)
    admittance = np.asarray(admittance, dtype=np.complex128)
    if omega.ndim != 1 or omega.shape != admittance.shape or omega.size < 6:
        raise MeasurementError("the filter fit needs at least 6 frequencies with one admittance each")
    if not (np.isfinite(omega).all() and np.isfinite(admittance).all()) or np.any(omega <= 0) \
            or np.any(admittance == 0):
        raise MeasurementError("the filter admittance holds a non-finite, zero or negative-frequency point")

    def model(x):
        r, c1, c2 = np.exp(x)
        s = 1j * omega
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([20e3, 22e-12, 0.8e-12]))
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > tolerance:
        raise MeasurementError(f"the filter does not fit R + C1 || C2 (worst error {worst:.1%})")

    # R and both capacitors are only determined when the zero and the pole lie inside the sweep
    r, c1, c2 = (float(value) for value in np.exp(fit.x))
    zero, pole = 1 / (r * c1), (c1 + c2) / (r * c1 * c2)
    if not (omega.min() < zero < pole < omega.max()):
        raise MeasurementError(f"the fitted zero ({zero / 2 / np.pi:.3g} Hz) and pole ({pole / 2 / np.pi:.3g} Hz) "
                               "are not inside the sweep")
    return r, c1, c2


# Phase detector and pump

def lagged_edges(lags, shift=0.0, start=REF_START):
    """Reference and fb source edge times, one reference period apart.

    The fb edges lag by lags plus shift, where shift stands for the reference buffer
    delay so that the lags hold at the PFD inputs.
    """
    ref = start + np.arange(len(lags)) * REF_PERIOD
    return ref, ref + shift + np.asarray(lags, dtype=np.float64)


def clock_source(name, node, edges, vdd, edge):
    """Rising edges at the given times, half a reference period high, with real edges."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd),
                   (time + REF_PERIOD / 2 - edge / 2, vdd), (time + REF_PERIOD / 2 + edge / 2, 0.0)]
    return f"v{name} {node} 0 {pwl(points)}"


def phase_path(corner, ref_edges, fb_edges, code, vctrl):
    """Reference through 50 ohm into refbuf, fb through 300 ohm, PFD and pump into a held vctrl."""
    return f"""{bias(("iref_cp",))}
{corner.levels({"cp_en": 1, **bits("icp", code)})}
* PFD held in reset through the operating point
vrst rst 0 pwl(0 {corner.vdd} 0.5n {corner.vdd} 0.6n 0)
{clock_source("refsrc", "refsrc", ref_edges, corner.vdd, 0.2e-9)}
rref refsrc ref 50 $ reference line
xrefbuf ref refck vdd 0 refbuf
{clock_source("fbsrc", "fbsrc", fb_edges, corner.vdd, 0.1e-9)}
rfb fbsrc fb 300 $ output of divider cell 1
cfb fb 0 15f $ fb route and counter input
xpfd refck fb rst up upb dn dnb inwin vdd 0 pfd
cinwin inwin 0 3f $ one logic flip-flop
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {vctrl:.5f}"""


def cycle_charges(time, current, ref_edges):
    """Charge into vctrl over each reference period, from 5 ns before each reference edge."""
    charges = []
    for edge in ref_edges:
        inside = (time >= edge - 5e-9) & (time <= edge - 5e-9 + REF_PERIOD)
        if inside.sum() < 3:
            raise MeasurementError(f"no samples around the reference edge at {edge:.4e} s")
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.array(charges)


def zero_charge_lag(lags, charges):
    """Lag of fb behind ref at which the net charge is zero, from lags on both sides of zero.

    lags hold a lead, zero and a lag. The net charge is linear on each side with the
    current of the pump that the lag lengthens, so the two points on the side of the
    zero are used.
    """
    lags = np.asarray(lags, dtype=np.float64)
    charges = np.asarray(charges, dtype=np.float64)
    if lags.shape != (3,) or charges.shape != (3,) or not (np.isfinite(lags).all() and np.isfinite(charges).all()):
        raise MeasurementError("the static offset needs three finite lags and charges")
    if not (lags[0] < 0 < lags[2]) or abs(lags[1]) >= min(-lags[0], lags[2]) / 2:
        raise MeasurementError(f"lags must be a lead, about zero and a lag, got {lags}")
    pair = slice(1, 3) if charges[1] < 0 else slice(0, 2)
    (l0, l1), (q0, q1) = lags[pair], charges[pair]
    if not q1 > q0:
        raise MeasurementError(f"the net charge does not rise with the lag: {charges}")
    return float(l0 - q0 * (l1 - l0) / (q1 - q0)), float((q1 - q0) / (l1 - l0))


def pulse_overlap(time, upb, dn, level, start, stop):
    """Overlap of the up window (upb low) and the dn window (dn high) inside [start, stop]."""
    def first(edges):
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size == 0:
            raise MeasurementError(f"no pump drive edge in [{start:.4e}, {stop:.4e}] s")
        return edges[0]

    up_on, up_off = first(crossings(time, upb, level, "fall")), first(crossings(time, upb, level, "rise"))
    dn_on, dn_off = first(crossings(time, dn, level, "rise")), first(crossings(time, dn, level, "fall"))
    if not (up_off > up_on and dn_off > dn_on):
        raise MeasurementError("pump drive windows are out of order")
    return float(min(up_off, dn_off) - max(up_on, dn_on))


def static_offsets(corner, log, vmid, pump_up, pump_dn, ref_delay, codes=OFFSET_CODES):
    """Zero-charge lag of refbuf, PFD and pump at each code, and the reset pulse at code 5."""
    codes = sorted(set(codes))
    if RESET_PULSE_CODE not in codes or not all(1 <= code < CODES for code in codes):
        raise BenchError(f"offset codes {codes} must lie in 1 to {CODES - 1} and hold code {RESET_PULSE_CODE} "
                         "for the reset pulse")
    lags = [0.0] * OFFSET_SETTLE_CYCLES + [-OFFSET_LAG, 0.0, OFFSET_LAG]
    ref_edges, fb_edges = lagged_edges(lags, ref_delay)
    stop = ref_edges[-1] + REF_PERIOD - 5e-9
    body = phase_path(corner, ref_edges, fb_edges, codes[0], vmid)

    # Each code gets its own operating point, because a code change unsettles the pump bias for many cycles
    control = ["save v(refck) v(fb) v(upb) v(dn) i(vctrl)"]
    for code in codes:
        control += [f"alter vicp{bit} dc={corner.vdd * ((code >> bit) & 1)}" for bit in range(4)]
        control += [f"tran 10p {stop:.4e} 0 0.1n", f"write offset_{code}.raw", "rusage all"]
    log.run("offset", deck(corner, "static phase offset", body, "\n".join(control), options=EDGE_OPTIONS))

    offsets = [None] * CODES
    reset_pulse = None
    half = corner.vdd / 2
    measured = slice(OFFSET_SETTLE_CYCLES, OFFSET_SETTLE_CYCLES + 3)
    for code in codes:
        raw = read_raw(corner.work / f"offset_{code}.raw")
        time = raw_vector(raw, "time")
        ref_at = crossings(time, raw_vector(raw, "v(refck)"), half, "rise")
        fb_at = crossings(time, raw_vector(raw, "v(fb)"), half, "rise")
        if ref_at.size != len(lags) or fb_at.size != len(lags):
            raise BenchError(f"offset run at code {code}: {ref_at.size} reference and {fb_at.size} fb edges "
                             f"for {len(lags)} cycles")
        charges = cycle_charges(time, raw_vector(raw, "i(vctrl)"), ref_at)
        try:
            offset, slope = zero_charge_lag((fb_at - ref_at)[measured], charges[measured])
        except MeasurementError as error:
            raise BenchError(f"static offset at code {code}: {error}") from None
        current = 0.5 * (pump_up[code] + pump_dn[code])
        if abs(slope / current - 1) > 0.2:
            raise BenchError(f"static offset at code {code}: charge slope {slope * 1e6:.2f} uA "
                             f"against a pump current of {current * 1e6:.2f} uA")
        say(f"code {code}: offset {offset * 1e12:.1f} ps, charge at zero {charges[measured][1] * 1e15:.3f} fC, "
            f"slope {slope * 1e6:.2f} uA, settling cycle {charges[OFFSET_SETTLE_CYCLES - 1] * 1e15:.3f} fC")
        offsets[code] = offset
        if code == RESET_PULSE_CODE:
            zero = ref_at[OFFSET_SETTLE_CYCLES + 1]
            reset_pulse = pulse_overlap(time, raw_vector(raw, "v(upb)"), raw_vector(raw, "v(dn)"), half,
                                        zero - 1e-9, zero + 5e-9)
    if reset_pulse is None:
        raise BenchError(f"the offset runs have no code {RESET_PULSE_CODE} for the reset pulse")
    say(f"reset pulse {reset_pulse * 1e12:.1f} ps")
    return offsets, reset_pulse


# Lock window

def window_edges(lags, flags):
    """Largest lag magnitude still in window on each side, and the smallest out of it.

    lags run outwards on each side (leads negative, lags positive); flags are the
    inwin readings. Every side must start in window and end out of it, with one change.
    """
    lags = np.asarray(lags, dtype=np.float64)
    flags = np.asarray(flags, dtype=bool)
    if lags.ndim != 1 or lags.shape != flags.shape or not np.isfinite(lags).all():
        raise MeasurementError("the window search needs one finite lag for each flag")
    sides = {}
    for name, sign in (("lead", -1), ("lag", 1)):
        side = sign * lags > 0
        magnitude = sign * lags[side]
        order = np.argsort(magnitude)
        magnitude, state = magnitude[order], flags[side][order]
        if magnitude.size < 2 or not state[0] or state[-1]:
            raise MeasurementError(f"the {name} side must start in window and end out of it")
        changes = np.flatnonzero(state[1:] != state[:-1])
        if changes.size != 1:
            raise MeasurementError(f"inwin changes {changes.size} times on the {name} side")
        sides[name] = (float(magnitude[changes[0]]), float(magnitude[changes[0] + 1]))
    return sides


def inwin_flags(corner, log, name, lags, vmid, ref_delay):
    """Measured fb lag and inwin reading of every cycle of a run with one lag a cycle."""
    ref_edges, fb_edges = lagged_edges(lags, ref_delay)
    stop = ref_edges[-1] + INWIN_READ_AT + 1e-9
    body = phase_path(corner, ref_edges, fb_edges, WINDOW_CODE, vmid)
    control = f"""save v(refck) v(fb) v(inwin)
tran 10p {stop:.4e} 0 0.5n
write {name}.raw
rusage all"""
    log.run(name, deck(corner, "lock window search", body, control, options=EDGE_OPTIONS))
    raw = read_raw(corner.work / f"{name}.raw")
    time = raw_vector(raw, "time")
    half = corner.vdd / 2
    ref_at = crossings(time, raw_vector(raw, "v(refck)"), half, "rise")
    fb_at = crossings(time, raw_vector(raw, "v(fb)"), half, "rise")
    if ref_at.size != len(lags) or fb_at.size != len(lags):
        raise BenchError(f"{name}: {ref_at.size} reference and {fb_at.size} fb edges for {len(lags)} cycles")
    inwin = np.interp(ref_at + INWIN_READ_AT, time, raw_vector(raw, "v(inwin)"))
    return fb_at - ref_at, inwin > half


def lock_window(corner, log, vmid, ref_delay):
    """Largest |fb - ref| at which inwin still reads high, the smaller of lead and lag.

    A coarse run brackets the edge of the window on each side, and each further run
    splits both brackets into WINDOW_SPLIT parts.
    """
    lags = np.concatenate([-WINDOW_COARSE, WINDOW_COARSE])
    skews, flags = np.empty(0), np.empty(0, dtype=bool)
    for round_number in range(WINDOW_ROUNDS):
        found_skews, found_flags = inwin_flags(corner, log, f"window_{round_number}", lags, vmid, ref_delay)
        skews, flags = np.concatenate([skews, found_skews]), np.concatenate([flags, found_flags])
        try:
            sides = window_edges(skews, flags)
        except MeasurementError as error:
            raise BenchError(f"window search round {round_number}: {error}") from None
        lags = np.concatenate([sign * np.linspace(*sides[name], WINDOW_SPLIT + 1)[1:-1]
                               for name, sign in (("lead", -1), ("lag", 1))])
    say(f"window: in to {sides['lead'][0] * 1e9:.3f} ns lead and {sides['lag'][0] * 1e9:.3f} ns lag, "
        f"out from {sides['lead'][1] * 1e9:.3f} and {sides['lag'][1] * 1e9:.3f} ns")
    return min(sides["lead"][0], sides["lag"][0]), sides


# Delays

def refbuf_delay(corner, log):
    """Reference source to refbuf output, rising, with the PFD as its load."""
    ref_edges, fb_edges = lagged_edges([0.0, 0.0])
    body = f"""{clock_source("refsrc", "refsrc", ref_edges, corner.vdd, 0.2e-9)}
rref refsrc ref 50 $ reference line
xrefbuf ref refck vdd 0 refbuf
{clock_source("fbsrc", "fbsrc", fb_edges, corner.vdd, 0.1e-9)}
rfb fbsrc fb 300 $ output of divider cell 1
cfb fb 0 15f $ fb route and counter input
vrst rst 0 pwl(0 {corner.vdd} 0.5n {corner.vdd} 0.6n 0)
xpfd refck fb rst up upb dn dnb inwin vdd 0 pfd
cup up 0 20f $ pump switch gates, as the pfd bench
cupb upb 0 20f $ pump switch gates
cdn dn 0 8f $ pump switch gates
cdnb dnb 0 8f $ pump switch gates
cinwin inwin 0 3f $ one logic flip-flop"""
    half = corner.vdd / 2
    control = f"""tran 2p {ref_edges[-1] + 5e-9:.4e} 0 20p
meas tran tdelay trig v(ref) val={half} rise=2 targ v(refck) val={half} rise=2
print tdelay
rusage all"""
    text = log.run("refbuf", deck(corner, "reference buffer delay", body, control))
    delay = values(text, "tdelay")[-1]
    if not 0 < delay < 1e-9:
        raise BenchError(f"reference buffer delay {delay:.3e} s is out of range")
    say(f"reference buffer delay {delay * 1e12:.1f} ps")
    return delay


def divider_delay(corner, log):
    """ckp rising edge to fb rising edge of the divider at N = 24, driven through the splitter."""
    period = 1 / DIVIDER_CLOCK
    common = DCC_COMMON_FRACTION * corner.vdd
    body = f"""{bias(("ib_int1",))}
{corner.levels(DIVIDER_RATIO_BITS)}
vclk clksrc 0 pulse(0 {corner.vdd} 0.2n 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rclk clksrc vco_out 200 $ ring output stage
xsplit vco_out ckp ckn vdd 0 splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd 0 divider
cfb fb 0 10f $ PFD and counter inputs on fb
xint ckp ckn intp intn vcp vcn ib_int1 vdd 0 dcc_integrator
vcp vcp 0 {common:.4f}
vcn vcn 0 {common:.4f}
.ic {divider_state("xdiv", corner.vdd)}"""
    # The TSPC state is set for the operating point, which does not converge at ff_cold_high without it
    # Two fb edges after the first, which come 20 ns apart at N = 24
    stop = 42e-9
    control = f"""save v(ckp) v(fb)
tran 2p {stop:.4e} 0 {period / STEPS_PER_CYCLE:.4e}
write divider.raw
rusage all"""
    log.run("divider", deck(corner, "divider delay", body, control, hierarchy=("divider.sp",)))
    raw = read_raw(corner.work / "divider.raw")
    time = raw_vector(raw, "time")
    half = corner.vdd / 2
    clock = crossings(time, raw_vector(raw, "v(ckp)"), half, "rise")
    # Skip the first fb edge, which follows the start from the operating point
    fb = crossings(time, raw_vector(raw, "v(fb)"), half, "rise")[1:]
    try:
        delays = launch_delays(clock, fb)
    except MeasurementError as error:
        raise BenchError(f"divider delay: {error}") from None
    if delays.size < 2 or np.ptp(delays) > 2e-12:
        raise BenchError(f"divider delays disagree: {delays * 1e12} ps")
    say(f"divider delay {np.mean(delays) * 1e12:.1f} ps over {delays.size} fb edges")
    return float(np.mean(delays))


def launch_delays(clock_edges, output_edges):
    """Delay of each output edge from the last clock edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=np.float64)
    output_edges = np.asarray(output_edges, dtype=np.float64)
    if clock_edges.ndim != 1 or output_edges.ndim != 1 or output_edges.size == 0:
        raise MeasurementError("launch delays need clock edges and at least one output edge")
    index = np.searchsorted(clock_edges, output_edges) - 1
    if np.any(index < 0):
        raise MeasurementError("an output edge comes before every clock edge")
    return output_edges - clock_edges[index]


# Preset

def fit_time_constant(time, value, final, start, fit_from=PRESET_FIT_FROM, fit_to=PRESET_FIT_TO):
    """Time constant of an approach to final, from the tail between two fractions of the step."""
    time = np.asarray(time, dtype=np.float64)
    value = np.asarray(value, dtype=np.float64)
    if time.ndim != 1 or time.shape != value.shape or not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasurementError("the approach needs finite time and value arrays of one length")
    step = final - value[np.searchsorted(time, start)]
    if step == 0:
        raise MeasurementError("the value does not step")
    remaining = (final - value) / step
    tail = (time > start) & (remaining <= fit_from) & (remaining >= fit_to)
    first_below = np.flatnonzero((time > start) & (remaining <= fit_from))
    last_above = np.flatnonzero((time > start) & (remaining >= fit_to))
    if first_below.size == 0 or last_above.size == 0 or tail.sum() < 5:
        raise MeasurementError("the approach does not pass through the fitted range")
    tail &= (np.arange(time.size) >= first_below[0]) & (np.arange(time.size) <= last_above[-1])
    slope, _ = np.polyfit(time[tail], np.log(remaining[tail]), 1)
    if not slope < 0:
        raise MeasurementError("the value does not approach its final value")
    return float(-1 / slope)


def preset_time_constant(corner, log):
    """Time constant of vctrl as the preset moves from vmid to vhi, the pump off and the ring stopped."""
    controls = {"preset_en": 1, "preset_sel0": 1, "cp_en": 0, "vco_en": 0, **bits("icp", 5),
                **bits("band", 8)}
    sel1 = pwl(steps(0, [(PRESET_STEP_AT, corner.vdd)], CONTROL_EDGE))
    body = f"""{bias(("iref_vco", "iref_cp"))}
{corner.levels(controls)}
vsel1 preset_sel1 0 {sel1}
vlow low 0 0
vhigh high 0 {corner.vdd}
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd 0 loop_filter
xcp low high low high cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring"""
    stop = PRESET_STEP_AT + PRESET_RUN
    control = f"""save v(vctrl) v(vhi)
tran 1n {stop:.4e} 0 2n
write preset.raw
rusage all"""
    log.run("preset", deck(corner, "preset time constant", body, control))
    raw = read_raw(corner.work / "preset.raw")
    time = raw_vector(raw, "time")
    vctrl = raw_vector(raw, "v(vctrl)")
    vhi = float(raw_vector(raw, "v(vhi)")[-1])
    try:
        tau = fit_time_constant(time, vctrl, float(vctrl[-1]), PRESET_STEP_AT)
    except MeasurementError as error:
        raise BenchError(f"preset: {error}") from None
    say(f"preset time constant {tau * 1e9:.1f} ns, vctrl ends {(vctrl[-1] - vhi) * 1e3:.2f} mV from vhi")
    return tau


# Oscillator input

def vco_input_capacitance(corner, log, vmid):
    """Small-signal capacitance of vco_ring's control input at vmid, the ring stopped."""
    controls = {"vco_en": 0, **bits("band", 8)}
    body = f"""{bias(("iref_vco",))}
{corner.levels(controls)}
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring
vdrive vctrl 0 dc {vmid:.5f} ac 1"""
    control = """ac dec 5 100k 10meg
let input_c = imag(-i(vdrive)) / (2 * pi * real(frequency))
let input_g = real(-i(vdrive))
print input_c input_g"""
    text = log.run("vco_input", deck(corner, "oscillator control input", body, control), transient=False)
    capacitance = np.array(table_column(text, "input_c"))
    if capacitance.size < 2 or not np.all(capacitance > 0) or np.ptp(capacitance) > 0.02 * np.mean(capacitance):
        raise BenchError(f"the oscillator input is not a plain capacitance: {capacitance}")
    say(f"oscillator input {np.mean(capacitance) * 1e15:.1f} fF")
    return float(np.mean(capacitance))


def table_column(text, name):
    """Values of one column of an ngspice print table."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if name in fields and fields[0] == "Index":
            column = fields.index(name)
            found = []
            for row in lines[number + 1:]:
                parts = row.split()
                if not parts or parts[0].startswith("-"):
                    continue
                if not parts[0].isdigit():
                    break
                try:
                    found.append(float(parts[column]))
                except (IndexError, ValueError):
                    raise BenchError(f"unreadable row in the {name} table: {row!r}") from None
            if found:
                return found
    raise BenchError(f"no table of {name} in the log")


# All blocks

def band_map_parameters(corner, taps, freqs, pump_up, pump_dn, r, c1, c2):
    """A loop-only set from the band map, pump and filter, enough for the logic's search and trim."""
    return ModelParameters(corner=corner.name, vdd=corner.vdd, run="band map", ladder_v=taps, band_freq_hz=freqs,
                           pump_up_a=pump_up, pump_dn_a=pump_dn, r_ohm=r, c1_f=c1, c2_f=c2,
                           static_offset_s=[None] * CODES, reset_pulse_s=None, window_s=None, divider_delay_s=None,
                           refbuf_delay_s=None, preset_tau_s=None, loop_only=True)


def picked_codes(params, ratios):
    """Every pump code from the lowest to the highest that the logic can pick for the ratios, with two counts of error.

    A ratio that no band holds picks no code, because the logic ends it in cal_error.
    """
    codes = set()
    for n in ratios:
        try:
            calibration = calibrate(params, n)
        except MeasurementError:
            continue
        codes.update((calibration.code, *calibration.codes_at_count_error))
    return list(range(min(codes), max(codes) + 1)) if codes else []


def measure_blocks(corner, loop_n=None, ratios=None):
    """Every block figure of the loop model at the corner set by signoff.

    With loop_n, only the figures that the loop runs at that ratio read: the lock window,
    divider and preset decks are left out, and the static offset is measured at the pump
    code that the logic picks for loop_n and at the reset pulse's code.
    With ratios, every figure is measured, but the static offset only at the codes that
    the logic can pick for those ratios and at the reset pulse's code, so that a code
    the logic never uses at a crossing of the corners cannot fail the measurement.
    """
    corner.work.mkdir(parents=True, exist_ok=True)
    log = DeckLog(corner)
    loop_only = loop_n is not None
    say(f"corner {corner.name}, vdd {corner.vdd} V, {corner.temp} C"
        + (f", only what the loop at N = {loop_n} reads" if loop_only else ""))

    # Measure the oscillator, pump and filter
    # The band map is the longest part, so the phase path, divider and preset decks run beside it;
    # each deck is the same as when they ran one after another.
    taps = ladder_taps(corner, log)
    vmid = taps[1]
    with ThreadPoolExecutor(max_workers=MEASURE_WORKERS) as pool:
        map_job = pool.submit(band_map, corner, log, taps)
        ref_job = pool.submit(refbuf_delay, corner, log)
        pump_up, pump_dn = pump_currents(corner, log, vmid)
        r, c1, c2 = filter_values(corner, log, vmid)
        input_c = vco_input_capacitance(corner, log, vmid)
        ref_delay = ref_job.result()
        window_notes = {}
        if loop_only:
            window = div_delay = tau = None
        else:
            window_job = pool.submit(lock_window, corner, log, vmid, ref_delay)
            divider_job = pool.submit(divider_delay, corner, log)
            preset_job = pool.submit(preset_time_constant, corner, log)
            if ratios is None:
                offsets, reset_pulse = static_offsets(corner, log, vmid, pump_up, pump_dn, ref_delay, OFFSET_CODES)
        freqs, halves, map_problems, running_c = map_job.result()
        say("oscillator input while running: "
            + ", ".join(f"{pair} {c * 1e15:.1f} fF" for pair, c in running_c.items()))

        if loop_only:
            # The loop's offset codes: its own, picked from the band map, and the reset pulse's
            trial = band_map_parameters(corner, taps, freqs, pump_up, pump_dn, r, c1, c2)
            try:
                loop_code = calibrate(trial, loop_n).code
            except MeasurementError as error:
                raise BenchError(f"the loop's pump code: {error}") from None
            say(f"loop at N = {loop_n} uses pump code {loop_code}")
            offsets, reset_pulse = static_offsets(corner, log, vmid, pump_up, pump_dn, ref_delay,
                                                  (loop_code, RESET_PULSE_CODE))
        else:
            if ratios is not None:
                trial = band_map_parameters(corner, taps, freqs, pump_up, pump_dn, r, c1, c2)
                codes = picked_codes(trial, ratios)
                say(f"N = {min(ratios)} to {max(ratios)} pick pump codes {codes}")
                offsets, reset_pulse = static_offsets(corner, log, vmid, pump_up, pump_dn, ref_delay,
                                                      codes + [RESET_PULSE_CODE])
            window, window_sides = window_job.result()
            div_delay = divider_job.result()
            tau = preset_job.result()
            window_notes = {"window_lead_s": window_sides["lead"][0], "window_lag_s": window_sides["lag"][0]}
    say(f"all decks: {log.total_cpu():.1f} CPU s, "
        f"{sum(deck['time_points'] for deck in log.decks.values())} time points")

    notes = {
        "decks": log.decks,
        **window_notes,
        "band_map_half_difference": halves,
        "band_map_problems": map_problems,
        **{f"vco_input_running_{pair}_f": c for pair, c in running_c.items()},
        "offset_reference": "fb lag behind the refbuf output at the PFD inputs",
    }
    run = f"schematic blocks at {corner.name}" + (f", for the loop at N = {loop_n}" if loop_only else "")
    return ModelParameters(corner=corner.name, vdd=corner.vdd, run=run,
                           ladder_v=taps, band_freq_hz=freqs, pump_up_a=pump_up, pump_dn_a=pump_dn,
                           r_ohm=r, c1_f=c1, c2_f=c2, static_offset_s=offsets, reset_pulse_s=reset_pulse,
                           window_s=window, divider_delay_s=div_delay, refbuf_delay_s=ref_delay,
                           preset_tau_s=tau, vco_input_f=input_c, notes=notes, loop_only=loop_only)
