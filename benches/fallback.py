"""Two-run loop fallback"""

import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spicerun import (ERROR_PATTERN, ITERATION_OPTIONS, BenchError, bits, divider_state,  # noqa: E402
                              progress, ring_kick, run_ngspice, run_ngspice_timed, time_points, values)
from model import MeasurementError  # noqa: E402
from model.loop_model import LoopParameters, crossover, model_error_pct, phase_step_response  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.spur import reference_spur_dbc  # noqa: E402
from model.supply import block_key, power_by_block, probed_hierarchy  # noqa: E402
from model.transistor_loop import (F_REF, LAST_CYCLES, STEP_S, correction_sign, count_error,  # noqa: E402
                                   divide_bits, drift_per_cycle, edge_errors, polynomial_root,
                                   reference_edges, settle_window, tuning_polynomial)
from model.waveform import crossings, frequency  # noqa: E402

try:
    from model import edge_model
except ImportError:
    edge_model = None

START_ERROR_S = 300e-12

# The correction run starts the reference this much early. Its charge and error are taken against
# the ten-cycle run's, because the transistor loop's balance point differs from the phase-domain
# model's by up to about 20 ps (ss_hot_low), which swamps the offset when taken against the model.
CORRECTION_STEP_S = 20e-12
STEPS_PER_OUTPUT_CYCLE = 50
SAMPLING_DELAY = 0.5 / F_REF

# Settling run bounds in reference cycles on each side of the step, and its step count a cycle.
# 200 steps a cycle moved the errors by up to 27 ps against 400.
SETTLE_CYCLES_MAX = 200
SETTLE_STEPS_PER_CYCLE = 400

# Each side of the step ends once its last ten cycles drift less than this. The loop still creeps
# by about 1.7 ps over the next 70 cycles when it drifts 0.2 ps a cycle, and by 0.9 ps at this limit.
SETTLE_DRIFT_S = 0.05e-12

# Behavioural divider output, first rising edge and sharpness of the squared phase
FB_FIRST_EDGE = 5e-9
FB_SHARPNESS = 12

# Tuning runs, lead-in before counting, the counted oscillator periods and the run's margin on them
TUNE_LEAD = 10e-9
TUNE_PERIODS = 48
TUNE_MARGIN = 1.15
TUNE_STEP_MIN_V = 0.01

# The first run starts from the DCC bench's state and counts once early, to show the creep, and
# once here, where it has settled to within a few ppm
TUNE_SETTLE_LEAD = 45e-9

# Oscillator and DCC nodes that each tuning run hands on, averaged over its last nanoseconds.
# Every run starts with the bypass timer expired, so the floor filter starts from its operating
# point, as in a loop that has run for longer than the 2 us bypass.
OSCILLATOR_NODES = ("xbias.fl", "xbias.pv", "pb", "nb")
DCC_NODES = ("vcp", "vcn", "xpump.s")
STATE_AVERAGE_S = 5e-9

# Ten-cycle run, the alignment run that finds the first divider edge
ALIGN_STOP = 50e-9
# The divider starts one input edge before an output edge, so its first edge comes 1.5 ns after the
# release, amid the release transients. A reference aligned to it drew about 7 fC of net down charge
# and read the output 450 ppm off over ten cycles. The delay from fb to out still grows by 18 ps over
# the 40 ns after the second edge, so the reference is aligned to the third divider edge.
ALIGN_LEAD = 30e-9
PFD_LEAD = 2e-9
PFD_HELD = 1.0
TAIL = 2e-9

# The PFD and ring releases put a fixed step of about 68 mV on vctrl at tt. It is read this long after
# the start and taken off the start state, so the filter holds the settled charge once they are over.
KICK_AT = 1.5e-9

# Edge model cycles before its step, from its own balance point
EDGE_MODEL_LEAD_CYCLES = 30

# Sample the filter this long before a reference edge, when the pump is idle
QUIET_BEFORE_EDGE = 1e-9

BIAS = "xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi 0 0 0 0 0 vdd 0 bias_cgm"


# Hierarchy files under the top level, whose leaf blocks get supply probes
IP_HIERARCHY = ("vco_ring.sp", "divider.sp", "dcc.sp", "quad.sp", "ermdutysynth.sp")


def pfd_release(vdd, at=0.5e-9):
    """PFD reset held through the operating point, whose flip-flops would settle mid-rail."""
    return f"vpfd_rst pfd_rst 0 pwl(0 {vdd} {at:.4e} {vdd} {at + 0.1e-9:.4e} 0)"


def ring_release(vdd):
    """Oscillator enable held low through the operating point and released just after it."""
    return f"vvco_en vco_en 0 pwl(0 0 0.5n 0 0.6n {vdd})"


def state_ic(instance, state):
    """.ic assignments of saved node voltages under an instance."""
    return " ".join(f"v({instance}.{node})={value:.6f}" for node, value in state.items())


def oscillator_net(instance, node):
    """Net of an oscillator node under a vco_ring instance.

    nb is a port of vco_ring, so its net is the ring_nb of the level above, not a node of the instance.
    """
    if node != "nb":
        return f"{instance}.{node}"
    parent = instance.rpartition(".")[0]
    return f"{parent}.ring_nb" if parent else "ring_nb"


def consumer_diodes(nodes):
    """Diode loads for bias outputs whose own block is left out of a deck."""
    lines = []
    for node in nodes:
        lines.append(f"XMD_{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 "
                     f"pd=8.58 ps=8.58 $ consumer diode, like the receiving block's input")
    return "\n".join(lines)


def pwl_points(edges, vdd):
    """Reference waveform with 0.2 ns edges and half-period pulses."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge - 0.1e-9 <= points[-1][0]:
            continue
        points += [(edge - 0.1e-9, 0.0), (edge + 0.1e-9, vdd), (edge + 0.5 / F_REF - 0.1e-9, vdd),
                   (edge + 0.5 / F_REF + 0.1e-9, 0.0)]
    return " ".join(f"{t:.9e} {v:g}" for t, v in points)


def reference_source(edges, vdd):
    """Reference as a PWL source through 50 ohm."""
    return f"vrefsrc refsrc 0 pwl({pwl_points(edges, vdd)})\nrref refsrc ref 50"


def stepped_reference(edges, vdd, step_s=STEP_S):
    """Reference that moves step_s earlier once the source vstep is altered to 1.

    With a 200 ps step both waveforms are low from 0.51 to 0.98 of a period after
    each unstepped edge, so the switch must fall there.
    """
    return (f"vrefa refa 0 pwl({pwl_points(edges, vdd)})\n"
            f"vrefb refb 0 pwl({pwl_points(np.asarray(edges) - step_s, vdd)})\n"
            f"vstep stepsel 0 dc 0\n"
            f"bref refsrc 0 v = v(refa) + v(stepsel)*(v(refb) - v(refa))\n"
            f"rref refsrc ref 50")


def check_ic_kept(name, deck, text):
    """Fail a run whose .ic state was dropped by ngspice's transient op fallback."""
    if ".ic " in deck and "Transient op started" in text:
        raise BenchError(f"{name}: the operating point fell back to a transient op, which drops the .ic state")


def run_counted(work, name, deck):
    """Run a deck and return its log and the CPU seconds it used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice(work, name, deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_ic_kept(name, deck, text)
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


class PausedRun:
    """One ngspice transient that the bench pauses at chosen times, reads and resumes.

    ngspice runs in pipe mode. Each command batch ends with an echoed mark, and the
    bench reads the log up to that mark before it sends more. The transient stops at
    its stop time at the latest, so the run stays bounded by counts.
    """

    def __init__(self, work, name, deck, tran):
        self.work = Path(work)
        self.name = name
        self.tran = tran
        self.marks = 0
        self.started = False
        self.text = []
        (self.work / f"{name}.sp").write_text(deck)
        self.log = open(self.work / f"{name}.log", "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, *lines):
        self.marks += 1
        mark = f"@@mark {self.marks}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice has ended") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.end()
                raise BenchError(f"{self.name}: ngspice ended before it finished: " + "".join(output[-3:]).strip())
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.text.append(text)
        bad = [match for match in ERROR_PATTERN.finditer(text) if "no error" not in match.group(0).lower()]
        if bad:
            self.end()
            raise BenchError(f"{self.name}: ngspice failed: " + "; ".join(m.group(0).strip() for m in bad[:3]))
        if "Transient op started" in text:
            self.end()
            raise BenchError(f"{self.name}: the operating point fell back to a transient op")
        return text

    def run_to(self, time):
        """Go on to the first time point after time."""
        stop = f"stop when time > {time:.6e}"
        if self.started:
            text = self.command("delete all", stop, "resume")
        else:
            text = self.command(stop, self.tran)
            self.started = True
        if "condition met" not in text:
            raise BenchError(f"{self.name}: the transient ended before {time * 1e9:.1f} ns")
        return text

    def write(self, raw_name, vectors):
        self.command(f"write {raw_name} {vectors}")
        return read_raw(self.work / raw_name)

    def end(self):
        """Quit ngspice, whatever state it is in."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("rusage all\nquit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            tail, _ = self.process.communicate()
            self.text.append(tail)
            if not self.log.closed:
                self.log.write(tail)
        self.log.close()

    def close(self):
        """End the session and return its time points and CPU seconds."""
        self.end()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (self.before.ru_utime + self.before.ru_stime)
        return time_points("".join(self.text)), cpu


class Fallback:
    """The two runs at one corner for a given band and pump code."""

    def __init__(self, corner, params, band, code, n, work_dir):
        self.corner = corner
        self.params = params
        self.band = band
        self.code = code
        self.n = n
        self.work = Path(work_dir)
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = corner.vdd
        self.f_out = n * F_REF
        self.max_step = 1 / (self.f_out * STEPS_PER_OUTPUT_CYCLE)
        self.figures = {}
        self.cpu_s = 0.0
        self.runs = []

        # Start the DCC from the dcc bench's settled state
        self.dcc_state = {"vcp": 0.885 * self.vdd / 1.8, "vcn": 0.885 * self.vdd / 1.8, "xpump.s": self.vdd / 2}
        self.oscillator_state = {}

        # Quadrature mode of the whole-IP runs: off, or on from a settled state of the Q path
        self.quadrature_state = None

    def say(self, text):
        progress("fallback", text)

    def oscillator_ic(self, instance):
        state = {"xbias.td": self.vdd, **self.oscillator_state}
        return " ".join(f"v({oscillator_net(instance, node)})={value:.6f}" for node, value in state.items())

    def run(self, name, deck):
        text, cpu = run_counted(self.work, name, deck)
        self.cpu_s += cpu
        self.runs.append((name, time_points(text), cpu))
        return text, cpu

    def run_side_by_side(self, decks):
        """Run independent decks at once, one ngspice process each; returns (log, CPU s) in order."""
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            futures = [pool.submit(run_ngspice_timed, self.work, name, deck) for name, deck in decks]
            results = [future.result() for future in futures]
        for (name, deck), (text, cpu) in zip(decks, results):
            check_ic_kept(name, deck, text)
            self.cpu_s += cpu
            self.runs.append((name, time_points(text), cpu))
        return results

    # Oscillator as loaded in the product

    def oscillator_deck(self, vctrl, expected, windows):
        vdd = self.vdd
        controls = {"pd": 0, "dcc_en": 1, **bits("band", self.band), **divide_bits(self.n),
                    **bits("dacp", 0), **bits("dacn", 0)}
        stop = max(lead + TUNE_MARGIN * (periods + 2) / expected for lead, periods in windows)
        counts = []
        for index, (lead, periods) in enumerate(windows):
            counts += [f"meas tran tfirst{index} when v(ckp)={vdd / 2} rise=1 td={lead:.4e}",
                       f"meas tran tlast{index} when v(ckp)={vdd / 2} rise={periods + 1} td={lead:.4e}",
                       f"let fosc{index} = {periods}/(tlast{index} - tfirst{index})",
                       f"print fosc{index}"]
        nodes = [oscillator_net("xvco", node) for node in OSCILLATOR_NODES] + [f"xdcc.{node}" for node in DCC_NODES]
        for index, node in enumerate(nodes):
            counts.append(f"meas tran state{index} avg v({node}) from={stop - STATE_AVERAGE_S:.6e} to={stop:.6e}")
        counts = "\n".join(counts)
        return f"""* oscillator band {self.band} at vctrl {vctrl:.4f} V
{self.corner.includes("divider.sp", "dcc.sp")}

* supply, controls and held vctrl
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{ring_release(vdd)}
vctrl vctrl 0 {vctrl:.6f}

* bias, with the pump's input as a diode
{BIAS}
{consumer_diodes(["iref_cp"])}

* oscillator, splitter, divider and DCC as in the top level
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vco_out ckp ckn vdd 0 splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd 0 divider
xdcc ckp ckn dcc_en 0 vdd dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ ib_int1 ib_int2 ib_pump ib_dacp ib_dacn out vdd 0 dcc
cout out 0 0.5p
xgatea vco_out 0 qa vdd 0 quad_gate
xgateb tap2 0 qb vdd 0 quad_gate

* PFD as the divider's load, held in reset with its reference input low
vpfd_rst pfd_rst 0 {vdd}
xpfd 0 fb pfd_rst up upb dn dnb inwin vdd 0 pfd
cinwin inwin 0 5f

.ic {ring_kick("xvco", vdd)} {state_ic("xdcc", self.dcc_state)}
+ {self.oscillator_ic("xvco")}
+ {divider_state("xdiv", vdd)}
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
tran 10p {stop:.6e} 0 {1 / (expected * STEPS_PER_OUTPUT_CYCLE):.4e}
{counts}
rusage all
.endc
.end
"""

    def oscillator_frequency(self, vctrl, label, windows):
        """Mean oscillator frequency over each (lead-in, periods) window, and the state at the end."""
        text, cpu = self.run(f"tune_{label}", self.oscillator_deck(vctrl, self.f_out, windows))
        freqs = [values(text, f"fosc{index}")[-1] for index in range(len(windows))]
        ends = [values(text, f"state{index}")[-1] for index in range(len(OSCILLATOR_NODES) + len(DCC_NODES))]
        oscillator = dict(zip(OSCILLATOR_NODES, ends[:len(OSCILLATOR_NODES)]))
        dcc = dict(zip(DCC_NODES, ends[len(OSCILLATOR_NODES):]))
        self.say(f"oscillator at {vctrl:.4f} V: " + ", ".join(f"{f / 1e6:.4f} MHz" for f in freqs)
                 + f", {time_points(text)} time points, {cpu:.0f} s")
        return freqs, oscillator, dcc

    def refine_tuning(self):
        """Two transistor runs near the expected lock voltage, the second at the corrected guess.

        The first run is long enough for the oscillator and the DCC to settle, and hands its
        state on, so the second run and the ten-cycle runs start settled.
        """
        params, band = self.params, self.band
        guess = params.lock_voltage(band, self.f_out)
        if guess is None:
            raise BenchError(f"band {band} does not reach {self.f_out / 1e6:.0f} MHz between the ladder taps")

        # Count early and late in the first run
        (early, first), state_first, dcc_first = self.oscillator_frequency(
            guess, "first", windows=((TUNE_LEAD, TUNE_PERIODS), (TUNE_SETTLE_LEAD, TUNE_PERIODS)))
        creep = first - early
        self.oscillator_state = state_first
        self.dcc_state = dcc_first

        kvco = params.kvco(band, guess)
        if not kvco > 0:
            raise BenchError(f"the band {band} model has no positive gain at {guess:.3f} V")
        second_v = guess + (self.f_out - first) / kvco
        if abs(second_v - guess) < TUNE_STEP_MIN_V:
            second_v = guess + np.copysign(TUNE_STEP_MIN_V, second_v - guess)

        # Count the second run from the settled state
        (second,), state_second, dcc_second = self.oscillator_frequency(
            second_v, "second", windows=((TUNE_LEAD, TUNE_PERIODS),))

        self.tuning = tuning_polynomial(params, band, [(guess, first), (second_v, second)])
        self.vlock = polynomial_root(self.tuning, self.f_out, second_v)
        c0, c1, c2 = self.tuning
        self.kvco = c1 + 2 * c2 * self.vlock

        # Start the ten-cycle runs from the bias at the lock voltage, between the two runs' ends
        share = (self.vlock - guess) / (second_v - guess)
        self.oscillator_state = {node: state_first[node] + share * (state_second[node] - state_first[node])
                                 for node in OSCILLATOR_NODES}
        self.dcc_state = dcc_second

        self.figures.update({
            "model_tuning_error_pct": 100 * (params.frequency(band, guess) / first - 1),
            "oscillator_creep_ppm": creep / early * 1e6,
            "vlock_model_v": guess,
            "vlock_v": self.vlock,
            "kvco_mhz_per_v": self.kvco / 1e6,
        })
        self.say(f"model lock voltage {guess:.4f} V misses by "
                 f"{self.figures['model_tuning_error_pct']:.3f}%, first run creeps {creep / early * 1e6:.0f} ppm, "
                 f"refined {self.vlock:.4f} V, gain {self.kvco / 1e6:.1f} MHz/V; start state "
                 + ", ".join(f"{node} {value:.4f} V" for node, value in self.oscillator_state.items()))

    # Run 1: settling run with the phase-domain oscillator

    def loop_parameters(self):
        params = self.params
        return LoopParameters(kvco_hz_per_v=params.kvco(self.band, self.vlock), icp_a=params.icp(self.code),
                              r_ohm=params.r_ohm, c1_f=params.c1_f, c2_f=params.c2_f, n=self.n, f_ref_hz=F_REF,
                              delay_s=SAMPLING_DELAY)

    def settling_deck(self, edges):
        vdd, n = self.vdd, self.n
        c0, c1, c2 = self.tuning
        controls = {"pd": 0, "cp_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1,
                    **bits("icp", self.code)}
        phase_start = -FB_FIRST_EDGE * F_REF
        frequency_expression = f"({c0:.12e} + {c1:.12e}*v(vctrl) + {c2:.12e}*v(vctrl)*v(vctrl))"
        vco_load = (f"cvco_in vctrl 0 {self.params.vco_input_f:.4e}"
                    if self.params.vco_input_f > 0 else "* no oscillator input capacitance measured")
        return f"""* settling run, phase-domain oscillator band {self.band}, pump code {self.code}
{self.corner.includes()}

* supply, controls and reference
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{pfd_release(vdd)}
{stepped_reference(edges, vdd)}

* bias, with the blocks left out as diode loads
{BIAS}
{consumer_diodes(["iref_vco", "ib_int1", "ib_int2", "ib_pump", "ib_dacp", "ib_dacn"])}

* phase path on transistors
xrefbuf ref refck vdd 0 refbuf
xpfd refck fb pfd_rst up upb dn dnb inwin vdd 0 pfd
cinwin inwin 0 5f
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
xlf vctrl preset_en preset_sel1 preset_sel0 vlo vmid vhi vdd 0 loop_filter
{vco_load}

* phase-domain oscillator and divider, excess phase in cycles on 1 nF
* Integrating the excess over the reference rather than the whole phase keeps the node small,
* so the step control holds it to a fraction of a picosecond. The source is off in the operating
* point, where its gain from vctrl would swamp the .ic on the node.
bexcess 0 excess i = (time > 0 ? 1e-9*({frequency_expression}/{n} - {F_REF:.6e}) : 0)
cexcess excess 0 1n
rexcess excess 0 1e12
bfbsmooth fbsmooth 0 v = {vdd}*(0.5 + 0.5*tanh({FB_SHARPNESS}*sin(2*pi*({F_REF:.6e}*time + v(excess) + {phase_start:.6f}))))
rfb fbsmooth fbin 300
xfbbuf fbin fb vdd 0 refbuf

.ic v(vctrl)={self.vlock:.6f} v(xlf.c1)={self.vlock:.6f} v(excess)=0
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
save v(ref) v(refck) v(fb) v(vctrl) v(xlf.c1) v(excess)
.endc
.end
"""

    def settling_run(self):
        """Settle from the start error, step the reference once the drift is small, settle again.

        The run pauses after every reference cycle, at a time when both reference
        waveforms are low, and the bench reads the errors so far. Each side ends at its
        cycle bound at the latest.
        """
        first_edge = FB_FIRST_EDGE - START_ERROR_S
        edges = reference_edges(first_edge, 2 * SETTLE_CYCLES_MAX + 2, None)
        stop = edges[-1]
        step = 1 / (F_REF * SETTLE_STEPS_PER_CYCLE)
        run = PausedRun(self.work, "settle", self.settling_deck(edges), f"tran 10p {stop:.6e} 0 {step:.4e}")
        vectors = "v(ref) v(refck) v(fb) v(vctrl) v(xlf.c1)"
        step_at, before_close, after_close = None, None, None
        try:
            for cycle in range(1, edges.size - 1):
                run.run_to(edges[cycle] + 0.75 / F_REF)
                raw = run.write("settle.raw", vectors)
                ref_edges, errors = edge_errors(raw["time"], raw["v(refck)"], raw["v(fb)"], self.vdd)
                if step_at is None:
                    before_close = settle_window(errors, SETTLE_CYCLES_MAX, SETTLE_DRIFT_S)
                    if before_close is not None:
                        # Both reference waveforms are low here, so the switch makes no edge
                        run.command("alter vstep dc=1")
                        step_at = raw["time"][-1]
                        stepped = ref_edges.size
                else:
                    after = errors[stepped:]
                    if after.size:
                        after_close = settle_window(after, SETTLE_CYCLES_MAX, SETTLE_DRIFT_S)
                    if after_close is not None:
                        break
        except BaseException:
            run.end()
            raise
        points, cpu = run.close()
        self.cpu_s += cpu
        self.runs.append(("settle", points, cpu))
        if after_close is None:
            raise BenchError("the settling run ended before its windows closed")

        time = raw["time"]
        ref_edges, errors = edge_errors(time, raw["v(refck)"], raw["v(fb)"], self.vdd)
        self.say(f"settling run: settled {'within' if before_close.settled else 'NOT within'} "
                 f"{before_close.edge} cycles before the step and "
                 f"{'within' if after_close.settled else 'NOT within'} {after_close.edge} after it")

        # Reference buffer delay, from the source edges that the record holds
        source = np.where(edges >= step_at, edges - STEP_S, edges)
        source = source[(source > ref_edges[0] - 0.5 / F_REF) & (source < ref_edges[-1] + 0.5 / F_REF)]
        if source.size != ref_edges.size:
            raise BenchError(f"{ref_edges.size} buffered reference edges against {source.size} source edges")
        self.refbuf_delay = float(np.median(ref_edges - source))

        before = ref_edges < step_at
        after = ~before
        if before.sum() < LAST_CYCLES + 1 or after.sum() < LAST_CYCLES + 1:
            raise BenchError("too few reference edges on one side of the step")
        baseline = float(np.mean(errors[before][-LAST_CYCLES:]))
        settled = float(np.mean(errors[-LAST_CYCLES:]))

        # State at the last reference edge, just before the pump acts
        quiet = ref_edges[-1] - QUIET_BEFORE_EDGE
        self.vctrl_end = float(np.interp(quiet, time, raw["v(vctrl)"]))
        self.c1_end = float(np.interp(quiet, time, raw["v(xlf.c1)"]))
        self.settled_error = settled

        model_name, model_error = self.compare_model(ref_edges[after], errors[after] - baseline)
        self.figures.update({
            "start_error_ps": abs(errors[0]) * 1e12,
            "error_before_step_ps": baseline * 1e12,
            "settle_drift_before_step_ps_per_cycle": drift_per_cycle(errors[before]) * 1e12,
            "settled_error_ps": settled * 1e12,
            "settle_drift_ps_per_cycle": drift_per_cycle(errors) * 1e12,
            "settle_cycles_before_step": int(before.sum()),
            "settle_cycles_after_step": int(after.sum()),
            "settle_windows_closed": int(before_close.settled and after_close.settled),
            "model_error_pct": model_error,
            "edge_model_used": 1 if model_name == "edge" else 0,
            "refbuf_delay_ps": self.refbuf_delay * 1e12,
            "settled_vctrl_v": self.vctrl_end,
            "settle_time_points": points,
            "settle_cpu_s": cpu,
        })
        self.say(f"settling run: start {errors[0] * 1e12:.1f} ps, before the step {baseline * 1e12:.2f} ps "
                 f"(drift {self.figures['settle_drift_before_step_ps_per_cycle']:.3f} ps a cycle), "
                 f"settled {settled * 1e12:.2f} ps (drift {self.figures['settle_drift_ps_per_cycle']:.3f} ps a cycle), "
                 f"{model_name} model error {model_error:.1f}%, {points} time points, {cpu:.0f} s")
        np.savetxt(self.work / "settle_errors.txt", np.column_stack([ref_edges, errors]),
                   header="reference edge (s), fb minus ref (s)")

    def compare_model(self, step_edges, response):
        """Largest difference of the step response from the model's, in percent of the step."""
        step_times = step_edges - step_edges[0]
        parameters = self.loop_parameters()
        bandwidth, margin = crossover(parameters)
        self.figures.update({"model_bw_mhz": bandwidth / 1e6, "model_pm_deg": margin})
        if edge_model is not None:
            name, model_times, model = "edge", *self.edge_step_response(step_times[-1])
        else:
            name, model_times = "linear", step_times
            model = phase_step_response(parameters, STEP_S, step_times)
        np.savetxt(self.work / "step_response.txt",
                   np.column_stack([step_times, response, np.interp(step_times, model_times, model)]),
                   header=f"time after the step (s), transistor response (s), {name} model (s)")
        return name, model_error_pct(step_times, response, model_times, model, STEP_S)

    def edge_step_response(self, length):
        """Step response of the edge-by-edge model, started at its own balance point."""
        lead = EDGE_MODEL_LEAD_CYCLES / F_REF
        cycles = EDGE_MODEL_LEAD_CYCLES + int(np.ceil(length * F_REF)) + 2
        run = edge_model.closed_loop(self.params, self.band, self.code, self.n, cycles / F_REF,
                                     step_s=STEP_S, step_time_s=lead)
        after = run.reference_times >= lead - STEP_S
        if np.count_nonzero(~after) < LAST_CYCLES or np.count_nonzero(after) < 2:
            raise BenchError("the edge model run is too short on one side of the step")
        baseline = np.mean(run.errors[~after][-LAST_CYCLES:])
        times = run.reference_times[after]
        return times - times[0], run.errors[after] - baseline

    # Run 2: ten cycles of the whole transistor IP

    def ip_deck(self, edges, stop, save, raw_name, start, pfd_at=0.5e-9):
        vdd = self.vdd
        hierarchy, probes = probed_hierarchy([ROOT / "spice" / name for name in IP_HIERARCHY])
        vctrl_start, c1_start = start
        controls = {"pd": 0, "cp_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1, "dcc_en": 1,
                    **bits("band", self.band), **bits("icp", self.code), **divide_bits(self.n),
                    **bits("dacp", 0), **bits("dacn", 0)}
        source = reference_source(edges, vdd) if len(edges) else "vrefsrc ref 0 0"
        quadrature = "0 vdd 0"
        quadrature_ic = ""
        if self.quadrature_state is not None:
            quadrature = "vdd 0 vdd"
            quadrature_ic = "\n+ " + state_ic("xip.xquad", self.quadrature_state)
        return f"""* whole IP, band {self.band}, pump code {self.code}, from the settled state
{self.corner.includes("divider.sp", "dcc.sp", "ermdutysynth.sp")}

* hierarchy with a supply probe on every leaf block
{hierarchy}
* supply, controls and reference
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{pfd_release(vdd, pfd_at)}
{ring_release(vdd)}
{source}

xip ref pd vco_en pfd_rst cp_en preset_en preset_sel1 preset_sel0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0 ext
+ dcc_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0 {quadrature}
+ out outq fb inwin vdd 0 ermdutysynth_probed
cout out 0 0.5p
coutq outq 0 0.5p
cinwin inwin 0 5f

.ic v(xip.vctrl)={vctrl_start:.6f} v(xip.xlf.c1)={c1_start:.6f}
+ {state_ic("xip.xdcc", self.dcc_state)}
+ {self.oscillator_ic("xip.xvco")}
+ {ring_kick("xip.xvco", vdd)} {divider_state("xip.xdiv", vdd)}{quadrature_ic}

* Start the lock-window sampler's slave latch, whose clock is stopped through the operating point,
* in one of its two states. Newton hung between them at tt and fell back to a transient operating point.
.nodeset v(xip.xpfd.rs1)={vdd} v(xip.xpfd.rs3)={vdd} v(xip.xpfd.rq)=0
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
save {save}
tran 10p {stop:.6e} 0 {self.max_step:.4e}
write {raw_name}
rusage all
.endc
.end
"""

    def ten_cycle_run(self):
        vdd = self.vdd

        # Measure the step that the releases put on the filter
        target = (self.vctrl_end, self.c1_end)
        # The kick and alignment runs hold the PFD in reset throughout, as the ten-cycle run does until
        # just before its first reference edge, so that the divider's early edges pump nothing
        text, kick_cpu = self.run("kick", self.ip_deck([], KICK_AT + 0.1e-9, "v(xip.vctrl) v(xip.xlf.c1)",
                                                      "kick.raw", target, pfd_at=PFD_HELD))
        raw = read_raw(self.work / "kick.raw")
        kick = [float(np.interp(KICK_AT, raw["time"], raw[name])) - value
                for name, value in zip(("v(xip.vctrl)", "v(xip.xlf.c1)"), target)]
        start = (target[0] - kick[0], target[1] - kick[1])
        kick_points = time_points(text)
        self.say(f"release step on vctrl {kick[0] * 1e3:.2f} mV and on C1 {kick[1] * 1e3:.3f} mV, "
                 f"{kick_points} time points, {kick_cpu:.0f} s")

        # Find the first divider edge with the reference held low
        text, align_cpu = self.run("align", self.ip_deck([], ALIGN_STOP, "v(fb)", "align.raw", start,
                                                        pfd_at=PFD_HELD))
        raw = read_raw(self.work / "align.raw")
        fb_edges = crossings(raw["time"], raw["v(fb)"], vdd / 2, "rise")
        fb_edges = fb_edges[fb_edges >= ALIGN_LEAD]
        if fb_edges.size < 1:
            raise BenchError(f"no divider edge between {ALIGN_LEAD * 1e9:.0f} and {ALIGN_STOP * 1e9:.0f} ns")
        align_points = time_points(text)
        first_edge = fb_edges[0] - self.settled_error - self.refbuf_delay
        edges = reference_edges(first_edge, LAST_CYCLES + 1)
        stop = first_edge + LAST_CYCLES / F_REF + self.refbuf_delay + TAIL
        self.say(f"alignment: first divider edge at {fb_edges[0] * 1e9:.3f} ns, {align_points} time points, "
                 f"{align_cpu:.0f} s")

        # Run the ten cycles, with the PFD held in reset until just before the first reference edge,
        # and beside it the same run with the reference started early, whose extra pump charge is
        # taken against the ten-cycle run's. Neither reads the other, so they run at once.
        probes = probed_hierarchy([ROOT / "spice" / name for name in IP_HIERARCHY])[1]["ermdutysynth"]
        save = "v(xip.refck) v(fb) v(out) v(xip.vctrl) v(xip.xlf.c1) i(vsupply) " + " ".join(
            f"i(v.xip.{probe})" for probe in probes.values())
        pfd_at = first_edge - PFD_LEAD
        correction_edges = reference_edges(first_edge - CORRECTION_STEP_S, LAST_CYCLES + 1)
        (text, cpu), (correction_text, correction_cpu) = self.run_side_by_side([
            ("ten_cycles", self.ip_deck(edges, stop, save, "ten_cycles.raw", start, pfd_at=pfd_at)),
            ("correction", self.ip_deck(correction_edges, stop, save, "correction.raw", start, pfd_at=pfd_at))])
        points = time_points(text)
        raw = read_raw(self.work / "ten_cycles.raw")
        time = raw["time"]
        ref_edges, errors = self.ten_cycle_errors(raw, "ten-cycle")
        window = (ref_edges[0], ref_edges[-1])

        # Count, frequency and spur at the output
        out_edges = crossings(time, raw["v(out)"], vdd / 2, "rise")
        miscount = count_error(out_edges, window[0], self.n)
        out_freq = frequency(time, raw["v(out)"], vdd / 2, *window)
        spur_edges = out_edges[(out_edges >= window[0]) & (out_edges <= window[1])]
        spur = reference_spur_dbc(spur_edges, F_REF)

        # Supply power over the ten cycles
        inside = (time >= window[0]) & (time <= window[1])
        current = -np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (window[1] - window[0])

        # Supply power of each block over the same cycles, which must add up to the whole
        blocks = power_by_block(time, {leaf: raw[f"i(v.xip.{probe})"] for leaf, probe in probes.items()},
                                vdd, *window)
        total = sum(blocks.values())
        if abs(total - current * vdd) > 0.005 * current * vdd:
            raise BenchError(f"the blocks' power adds up to {total * 1e3:.3f} mW against "
                             f"{current * vdd * 1e3:.3f} mW from the supply")
        self.say("power by block: " + ", ".join(f"{block} {power * 1e3:.3f} mW" for block, power in blocks.items()))
        self.figures.update({block_key(block): power * 1e3 for block, power in blocks.items()})

        # Extra pump charge against the extra error of a run started off the ten-cycle run's point
        correction_points = time_points(correction_text)
        base_charge, base_error = self.net_correction(raw)
        offset_charge, offset_error = self.net_correction(read_raw(self.work / "correction.raw"))
        charge, residual = offset_charge - base_charge, offset_error - base_error
        sign = correction_sign(charge, residual)

        self.figures.update({
            "transistor_start_error_ps": errors[0] * 1e12,
            "phase_error_ps": np.max(np.abs(errors)) * 1e12,
            "freq_error_ppm": abs(out_freq / self.f_out - 1) * 1e6,
            "divider_freq_error_ppm": abs(errors[-1] - errors[0]) * F_REF / LAST_CYCLES * 1e6,
            "count_error": abs(miscount),
            "correction_sign": sign,
            "net_charge_fc": charge * 1e15,
            "residual_error_ps": residual * 1e12,
            "spur_dbc": spur,
            "power_mw": current * vdd * 1e3,
            "drift_ps_per_cycle": drift_per_cycle(errors) * 1e12,
            "transistor_time_points": points,
            "transistor_setup_time_points": kick_points + align_points,
            "correction_time_points": correction_points,
            "transistor_cpu_s": cpu + kick_cpu + align_cpu + correction_cpu,
        })
        self.say(f"ten cycles: start {errors[0] * 1e12:.2f} ps, largest {np.max(np.abs(errors)) * 1e12:.2f} ps, "
                 f"drift {self.figures['drift_ps_per_cycle']:.3f} ps a cycle, count error {miscount}, "
                 f"{points} time points, {cpu:.0f} s; started {CORRECTION_STEP_S * 1e12:.0f} ps off, "
                 f"net charge {charge * 1e15:.3f} fC against {residual * 1e12:.2f} ps, "
                 f"{correction_points} time points, {correction_cpu:.0f} s")
        np.savetxt(self.work / "ten_cycle_errors.txt", np.column_stack([ref_edges, errors]),
                   header="reference edge (s), fb minus ref (s)")

    def ten_cycle_errors(self, raw, run):
        """Reference edges and fb minus ref over the first ten cycles of a whole-IP run."""
        ref_edges, errors = edge_errors(raw["time"], raw["v(xip.refck)"], raw["v(fb)"], self.vdd)
        if ref_edges.size < LAST_CYCLES + 1:
            raise BenchError(f"the {run} run holds {ref_edges.size} paired reference edges, "
                             f"{LAST_CYCLES + 1} are needed")
        return ref_edges[:LAST_CYCLES + 1], errors[:LAST_CYCLES + 1]

    def net_correction(self, raw):
        """Net pump charge into the filter over ten cycles of a whole-IP run, and their mean error."""
        time = raw["time"]
        ref_edges, errors = self.ten_cycle_errors(raw, "correction")

        # Sample the filter between quiet instants before the first and last edges
        quiet = ref_edges[[0, -1]] - QUIET_BEFORE_EDGE
        c1_v = np.interp(quiet, time, raw["v(xip.xlf.c1)"])
        vctrl_v = np.interp(quiet, time, raw["v(xip.vctrl)"])
        charge = (self.params.c1_f * (c1_v[1] - c1_v[0])
                  + (self.params.c2_f + self.params.vco_input_f) * (vctrl_v[1] - vctrl_v[0]))
        return charge, float(np.mean(errors))

    def print_runs(self):
        for name, points, cpu in self.runs:
            self.say(f"run {name}: {points} time points, {cpu:.1f} CPU s")


def run_fallback(corner, params, band, code, n=24, work_dir=None, quadrature_state=None):
    """Settling run with a phase-domain oscillator, then ten cycles of the whole transistor IP.

    Returns the figures of both runs by name. A quadrature state turns the quadrature mode on in
    the whole-IP runs, with the Q path's nodes started there.
    """
    if not (0 <= band <= 15 and 1 <= code <= 15):
        raise BenchError(f"band {band} or pump code {code} is out of range")
    fallback = Fallback(corner, params, band, code, n, work_dir if work_dir is not None else corner.work)
    fallback.quadrature_state = quadrature_state
    fallback.say(f"corner {corner.name}, band {band}, code {code}, N = {n}")
    try:
        fallback.refine_tuning()
        fallback.settling_run()
        fallback.ten_cycle_run()
    except MeasurementError as error:
        raise BenchError(f"fallback: {error}") from None
    fallback.print_runs()
    fallback.figures["fallback_cpu_s"] = fallback.cpu_s
    return fallback.figures
