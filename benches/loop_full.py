#!/usr/bin/env python3
"""Whole transistor loop at N = 24"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.fallback import (BIAS, PausedRun, pfd_release, reference_source, ring_kick,  # noqa: E402
                              ring_release, run_counted, stepped_reference)
from model.measure import fit_filter  # noqa: E402
from benches.spicerun import (ITERATION_OPTIONS, BenchError, Corner, bits, divider_state, progress, report,  # noqa: E402
                              run_ngspice, time_points, values)
from model import MeasurementError  # noqa: E402
from model.loop_model import LoopParameters, crossover, model_error_pct, phase_step_response  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.spur import reference_spur_dbc  # noqa: E402
from model.transistor_loop import (DRIFT_LIMIT_S, LAST_CYCLES, drift_per_cycle, edge_errors,  # noqa: E402
                                   reference_edges, settle_window)
from model.waveform import crossings, frequency  # noqa: E402

N = 24
F_REF = 50e6
F_OUT = N * F_REF
TARGET_BANDWIDTH = 1.7e6
DIVIDE_BITS = {"p3": 1, "p2": 0, "p1": 0, "p0": 0, "ext": 0}
SAMPLING_DELAY = 0.5 / F_REF

# Start error and phase step
START_ERROR_S = 150e-12
STEP_S = 200e-12

# Most reference cycles before the step and after it. Each window closes earlier once its last
# ten cycles drift less than 0.2 ps a cycle; one that reaches its count is a miss.
# At ss_hot_low the drift before the step fell only from 0.31 to 0.20 ps a cycle over cycles
# 76 to 91, so 90 cycles stopped it a few cycles short of settling.
BEFORE_STEP_CYCLES = 130
AFTER_STEP_CYCLES = 70

# Reference cycles between the pauses at which the drift is read
CHUNK_CYCLES = 5

ALIGN_STOP = 45e-9
# The divider starts one input edge before an output edge, so its first edges come while the ring
# and its bias are still starting; the reference is aligned to the first divider edge after this
ALIGN_LEAD = 10e-9


def say(text):
    progress("loop_full", text)


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.vmid = corner.vdd / 2
        self.dcc_start = 0.885 * corner.vdd / 1.8
        self.work = corner.work

    def run(self, name, deck):
        return run_ngspice(self.work, name, deck)

    # Oscillator

    def oscillator_deck(self, band, vctrl):
        """Ring started from its stop state, whose bias takes about 10 ns to come up after the release."""
        vdd = self.vdd
        controls = {"pd": 0, **bits("band", band), **DIVIDE_BITS}
        return f"""* oscillator band {band} vctrl {vctrl:.3f}
{self.corner.includes("divider.sp")}
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{ring_release(vdd)}
vctrl vctrl 0 {vctrl}
{BIAS}

* ring, splitter and divider, with the first DCC integrator as the splitter's load
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out tap1 tap2 ring_nb vdd 0 vco_ring
xsplit vco_out ckp ckn vdd 0 splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd 0 divider
xint ckp ckn o1p o1n vcm vcm ib_int1 vdd 0 dcc_integrator
vcm vcm 0 {self.dcc_start}
cfb fb 0 15f

.ic {ring_kick("xvco", vdd)} {divider_state("xdiv", vdd)}
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
tran 10p 35n
meas tran tfirst when v(ckp)={vdd / 2} rise=1 td=15n
meas tran tlast when v(ckp)={vdd / 2} rise=6 td=15n
let fosc = 5/(tlast - tfirst)
print fosc
.endc
.end
"""

    def oscillator_frequency(self, band, vctrl):
        text = self.run(f"vco_b{band}_{vctrl:.3f}", self.oscillator_deck(band, vctrl))
        return values(text, "fosc")[-1]

    def choose_band(self):
        """Binary search at vmid, as the start-up logic does, then the nearer neighbour."""
        band, tried = 0, {}
        for bit in (3, 2, 1, 0):
            trial = band | (1 << bit)
            tried[trial] = self.oscillator_frequency(trial, self.vmid)
            say(f"band {trial} at vmid: {tried[trial] / 1e6:.1f} MHz")
            if tried[trial] <= F_OUT:
                band = trial
        if band not in tried:
            tried[band] = self.oscillator_frequency(band, self.vmid)
        neighbour = band + 1 if tried[band] < F_OUT else band - 1
        if 0 <= neighbour <= 15 and neighbour not in tried:
            tried[neighbour] = self.oscillator_frequency(neighbour, self.vmid)
        return min(tried, key=lambda key: abs(tried[key] - F_OUT))

    def tuning(self, band):
        """Lock voltage and gain from the tuning curve around the output frequency."""
        points = np.linspace(0.4, self.vdd - 0.4, 5)[1:4]
        freqs = np.array([self.oscillator_frequency(band, v) for v in points])
        say("tuning: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in zip(points, freqs)))
        if not (freqs.min() < F_OUT < freqs.max()):
            raise BenchError(f"band {band} does not reach {F_OUT / 1e6:.0f} MHz inside "
                             f"{points[0]:.2f} to {points[-1]:.2f} V")
        if np.any(np.diff(freqs) <= 0):
            raise BenchError(f"band {band} tuning is not monotonic")
        vlock = float(np.interp(F_OUT, freqs, points))
        near = [vlock - 0.05, vlock + 0.05]
        fine = [self.oscillator_frequency(band, v) for v in near]
        kvco = (fine[1] - fine[0]) / (near[1] - near[0])
        return near[0] + (F_OUT - fine[0]) / kvco, kvco

    # Pump, filter, reference buffer and static offset

    def pump_current(self, code, vout):
        """Up and down currents into a held output at the lock voltage."""
        vdd = self.vdd
        controls = {"cp_en": 1, **bits("icp", code), "pd": 0}
        deck = f"""* pump current code {code}
{self.corner.includes()}
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{BIAS}
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp out vdd 0 cp
vup up 0 {{upv}}
vupb upb 0 {{vdd - upv}}
vdn dn 0 {{dnv}}
vdnb dnb 0 {{vdd - dnv}}
vout out 0 {vout}
.param upv={vdd} dnv=0
cload1 iref_vco 0 1f
{ITERATION_OPTIONS}
.control
set num_threads=1
op
let iup = i(vout)
print iup
alterparam upv=0
alterparam dnv={vdd}
reset
op
let idn = -i(vout)
print idn
.endc
.end
"""
        text = self.run(f"pump_{code}", deck)
        return values(text, "iup")[-1], values(text, "idn")[-1]

    def filter_values(self):
        """R, C1 and C2 fitted to the filter's admittance from an AC sweep."""
        controls = {"preset_en": 0, "preset_sel1": 0, "preset_sel0": 1}
        deck = f"""* loop filter admittance
{self.corner.includes()}
vsupply vdd 0 {self.vdd}
{self.corner.levels(controls)}
xlf vctrl preset_en preset_sel1 preset_sel0 vmid vmid vmid vdd 0 loop_filter
vmidtap vmid 0 {self.vmid}
vdrive vctrl 0 dc {self.vmid} ac 1
{ITERATION_OPTIONS}
.control
set num_threads=1
ac dec 20 10k 1g
let y = -i(vdrive)
wrdata filter_ac.txt real(y) imag(y)
.endc
.end
"""
        self.run("filter", deck)
        data = np.loadtxt(self.work / "filter_ac.txt")
        return fit_filter(2 * np.pi * data[:, 0], data[:, 1] + 1j * data[:, 3])

    def refbuf_delay(self):
        vdd = self.vdd
        deck = f"""* reference buffer delay
{self.corner.includes()}
vsupply vdd 0 {vdd}
vrefsrc refsrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
rref refsrc ref 50
xrefbuf ref refck vdd 0 refbuf
cpfd refck 0 5f
{ITERATION_OPTIONS}
.control
set num_threads=1
tran 2p 30n
meas tran tdelay trig v(ref) val={vdd / 2} rise=2 targ v(refck) val={vdd / 2} rise=2
print tdelay
.endc
.end
"""
        return values(self.run("refbuf", deck), "tdelay")[-1]

    def static_offset(self, code, vlock):
        """Divider lag at which the PFD and pump deliver no net charge, vctrl held at the lock voltage."""
        vdd = self.vdd
        controls = {"pd": 0, "cp_en": 1, **bits("icp", code)}
        deck = f"""* static phase offset
{self.corner.includes()}
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{pfd_release(vdd)}
{BIAS}
vrefsrc refsrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rref refsrc ref 50
xrefbuf ref refck vdd 0 refbuf
vfbsrc fbsrc 0 pulse(0 {vdd} {{5e-9 + lag}} 0.1n 0.1n 9.8n 20n)
rfb fbsrc fb 300
cfb fb 0 15f
xpfd refck fb pfd_rst up upb dn dnb inwin vdd 0 pfd
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {vlock}
.param lag=0
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
foreach trial 0 60p
alterparam lag=$trial
reset
tran 5p 105n
meas tran charge integ i(vctrl) from=45n to=105n
meas tran tref when v(refck)={vdd / 2} rise=3
meas tran tfb when v(fb)={vdd / 2} rise=3
let offset_skew = tfb - tref
let offset_charge = charge
print offset_skew offset_charge
end
.endc
.end
"""
        text = self.run("offset", deck)
        skews, charges = values(text, "offset_skew"), values(text, "offset_charge")
        if len(skews) != 2 or len(charges) != 2 or charges[1] == charges[0]:
            raise BenchError("the static offset runs did not give two charges")
        return skews[0] - charges[0] * (skews[1] - skews[0]) / (charges[1] - charges[0])

    # Closed loop

    def closed_loop_deck(self, band, code, vlock, edges, stop, save, raw_name, paused=False):
        """Whole IP from the preset state; a paused deck leaves its transient to PausedRun."""
        vdd = self.vdd
        controls = {"pd": 0, "cp_en": 1, "preset_en": 0, "preset_sel1": 0, "preset_sel0": 1, "dcc_en": 1,
                    **bits("band", band), **bits("icp", code), **DIVIDE_BITS, **bits("dacp", 0),
                    **bits("dacn", 0)}
        if paused:
            source = stepped_reference(edges, vdd, STEP_S)
            analysis = ""
        else:
            source = reference_source(edges, vdd) if len(edges) else "vrefsrc ref 0 0"
            analysis = f"{self.loop_tran(stop)}\nwrite {raw_name}\nrusage all"
        return f"""* closed loop band {band} code {code}
{self.corner.includes("divider.sp", "dcc.sp", "ermdutysynth.sp")}
vsupply vdd 0 {vdd}
{self.corner.levels(controls)}
{pfd_release(vdd)}
{ring_release(vdd)}
{source}
xip ref pd vco_en pfd_rst cp_en preset_en preset_sel1 preset_sel0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0 ext
+ dcc_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0 0 vdd 0
+ out outq fb inwin vdd 0 ermdutysynth
cout out 0 0.5p
coutq outq 0 0.5p
cinwin inwin 0 5f
.ic v(xip.vctrl)={vlock} v(xip.xlf.c1)={vlock} v(xip.xdcc.vcp)={self.dcc_start} v(xip.xdcc.vcn)={self.dcc_start}
+ {ring_kick("xip.xvco", vdd)} {divider_state("xip.xdiv", vdd)}
.nodeset v(xip.xpfd.rs1)={vdd} v(xip.xpfd.rs3)={vdd} v(xip.xpfd.rq)=0
.option method=trap klu
{ITERATION_OPTIONS}
.control
set num_threads=1
save {save}
{analysis}
.endc
.end
"""

    @staticmethod
    def loop_tran(stop):
        return f"tran 10p {stop:.6e} 0 {1 / F_OUT / 50:.4e}"

    def settling_loop(self, band, code, vlock, first_edge, before_cycles, after_cycles):
        """Run the loop until it settles, step the reference, and run it until it settles again.

        The run pauses every CHUNK_CYCLES reference cycles, at a time when both reference
        waveforms are low, and reads the errors so far. Returns the raw record, the step
        time and the two window closes.
        """
        vdd = self.vdd
        edges = reference_edges(first_edge, before_cycles + after_cycles + CHUNK_CYCLES + 2)
        stop = edges[-1]
        save = "v(xip.refck) v(fb) v(out) v(xip.vctrl) i(vsupply)"
        run = PausedRun(self.work, "loop", self.closed_loop_deck(band, code, vlock, edges, stop, save, "loop.raw",
                                                                 paused=True), self.loop_tran(stop))
        step_at, stepped, before_close, after_close = None, None, None, None
        try:
            for cycle in range(CHUNK_CYCLES, edges.size - 1, CHUNK_CYCLES):
                run.run_to(edges[cycle] + 0.75 / F_REF)
                raw = run.write("loop_chunk.raw", "v(xip.refck) v(fb)")
                ref_edges, errors = edge_errors(raw["time"], raw["v(xip.refck)"], raw["v(fb)"], vdd)
                if step_at is None:
                    before_close = settle_window(errors, before_cycles)
                    say(f"{ref_edges.size} cycles, drift {drift_per_cycle(errors) * 1e12:.3f} ps a cycle"
                        if errors.size > LAST_CYCLES else f"{ref_edges.size} cycles")
                    if before_close is not None:
                        # Both reference waveforms are low here, so the switch makes no edge
                        run.command("alter vstep dc=1")
                        step_at = raw["time"][-1]
                        stepped = ref_edges.size
                        say(f"step at {step_at * 1e6:.4f} us, window closed at cycle {before_close.edge} "
                            f"{'settled' if before_close.settled else 'UNSETTLED'}, "
                            f"drift {before_close.drift * 1e12:.3f} ps a cycle")
                else:
                    after = errors[stepped:]
                    if after.size > LAST_CYCLES:
                        say(f"{after.size - 1} cycles after the step, drift {drift_per_cycle(after) * 1e12:.3f} ps a cycle")
                    after_close = settle_window(after, after_cycles) if after.size else None
                    if after_close is not None:
                        break
            raw = run.write("loop.raw", save)
        except BaseException:
            run.end()
            raise
        points, cpu = run.close()
        if after_close is None:
            raise BenchError("the loop run ended before its windows closed")
        return raw, step_at, stepped, before_close, after_close, points, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before-cycles", type=int, default=BEFORE_STEP_CYCLES,
                        help="most reference cycles before the step")
    parser.add_argument("--after-cycles", type=int, default=AFTER_STEP_CYCLES,
                        help="most reference cycles after the step")
    arguments = parser.parse_args()
    if min(arguments.before_cycles, arguments.after_cycles) < LAST_CYCLES:
        raise BenchError(f"each side of the step needs at least {LAST_CYCLES} cycles")

    corner = Corner()
    bench = Bench(corner)
    vdd = corner.vdd
    say(f"corner {corner.name}, vdd {vdd} V")

    # Band, lock voltage and pump code
    band = bench.choose_band()
    vlock, kvco = bench.tuning(band)
    say(f"band {band}, lock at {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    r, c1, c2 = bench.filter_values()
    unit = np.mean(bench.pump_current(5, vlock)) / 5
    code = int(np.clip(round(2 * np.pi * N * TARGET_BANDWIDTH / (r * kvco * unit)), 1, 15))
    iup, idn = bench.pump_current(code, vlock)
    say(f"R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, code {code}, "
        f"Iup {iup * 1e6:.2f} uA, Idn {idn * 1e6:.2f} uA")

    # Place the reference from the first divider edge, the divider lagging by the start error
    delay = bench.refbuf_delay()
    offset = bench.static_offset(code, vlock)
    text, align_cpu = run_counted(corner.work, "align",
                                  bench.closed_loop_deck(band, code, vlock, [], ALIGN_STOP, "v(fb)", "align.raw"))
    raw = read_raw(corner.work / "align.raw")
    fb_edges = crossings(raw["time"], raw["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges >= ALIGN_LEAD]
    if fb_edges.size < 1:
        raise BenchError(f"no divider edge between {ALIGN_LEAD * 1e9:.0f} and {ALIGN_STOP * 1e9:.0f} ns")
    first_edge = fb_edges[0] - delay - offset - START_ERROR_S
    say(f"first divider edge at {fb_edges[0] * 1e9:.3f} ns, reference buffer delay {delay * 1e12:.1f} ps, "
        f"static offset {offset * 1e12:.1f} ps, alignment run {time_points(text)} time points, {align_cpu:.0f} s")

    # Run the whole transistor loop until it settles on each side of the step
    say(f"loop run, at most {arguments.before_cycles} cycles before the step and {arguments.after_cycles} after it")
    raw, step_at, stepped, before_close, after_close, points, cpu = bench.settling_loop(
        band, code, vlock, first_edge, arguments.before_cycles, arguments.after_cycles)
    measured = {"band": band, "icp_code": code, "vlock_v": vlock, "kvco": kvco, "iup": iup, "idn": idn,
                "r": r, "c1": c1, "c2": c2, "offset": offset, "delay": delay, "step_at": step_at,
                "stepped": stepped, "before_close": before_close, "after_close": after_close,
                "time_points": points, "cpu_s": cpu}
    say(f"loop run: {points} time points, {cpu:.0f} s")
    settled = analyse(raw, measured, vdd, corner.work)
    if not settled:
        raise BenchError("a window reached its cycle count before the loop drifted less than "
                         f"{DRIFT_LIMIT_S * 1e12:.1f} ps a cycle, which is a miss")


def analyse(raw, measured, vdd, work):
    """Lock figures, each with the drift beside it, and the agreement with the linear model.

    The record is cut where the window after the step closed. Returns whether both
    windows closed settled.
    """
    time = raw["time"]
    ref_edges, errors = edge_errors(time, raw["v(xip.refck)"], raw["v(fb)"], vdd)
    before_close, after_close = measured["before_close"], measured["after_close"]
    end = measured["stepped"] + after_close.edge + 1
    if ref_edges.size < end:
        raise BenchError(f"the record holds {ref_edges.size} paired edges, {end} are needed")
    ref_edges, errors = ref_edges[:end], errors[:end]
    after_step = np.arange(end) >= measured["stepped"]
    before_step = ~after_step
    if after_step.sum() < LAST_CYCLES + 1 or before_step.sum() < LAST_CYCLES + 1:
        raise BenchError("too few reference edges on one side of the step")
    last = slice(-LAST_CYCLES - 1, None)
    window = (ref_edges[-LAST_CYCLES - 1], ref_edges[-1])

    # Output frequency, spur and power over the last ten cycles
    out_freq = frequency(time, raw["v(out)"], vdd / 2, *window)
    out_edges = crossings(time, raw["v(out)"], vdd / 2, "rise")
    out_edges = out_edges[(out_edges >= window[0] - 1.5 / F_OUT) & (out_edges <= window[1])]
    spur = reference_spur_dbc(out_edges, F_REF)
    inside = (time >= window[0]) & (time <= window[1])
    supply = -np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (window[1] - window[0])

    # Compare the step with the linear model, from the error before the step
    icp = (measured["iup"] + measured["idn"]) / 2
    parameters = LoopParameters(kvco_hz_per_v=measured["kvco"], icp_a=icp, r_ohm=measured["r"],
                                c1_f=measured["c1"], c2_f=measured["c2"], n=N, f_ref_hz=F_REF,
                                delay_s=SAMPLING_DELAY)
    bandwidth, margin = crossover(parameters)
    baseline = float(np.mean(errors[before_step][-LAST_CYCLES:]))
    step_times = ref_edges[after_step] - ref_edges[after_step][0]
    model = phase_step_response(parameters, STEP_S, step_times)
    model_error = model_error_pct(step_times, errors[after_step] - baseline, step_times, model, STEP_S)

    settled = before_close.settled and after_close.settled
    report("start_error_ps", abs(errors[0]) * 1e12)
    report("error_before_step_ps", baseline * 1e12)
    report("drift_before_step_ps_per_cycle", drift_per_cycle(errors[before_step]) * 1e12)
    report("cycles_before_step", int(before_step.sum()) - 1)
    report("cycles_after_step", int(after_step.sum()) - 1)
    report("settled_before_step", int(before_close.settled))
    report("settled_after_step", int(after_close.settled))
    report("phase_error_ps", np.max(np.abs(errors[last])) * 1e12)
    report("freq_error_ppm", abs(out_freq / F_OUT - 1) * 1e6)
    report("drift_ps_per_cycle", drift_per_cycle(errors) * 1e12)
    report("spur_dbc", spur)
    report("power_mw", supply * vdd * 1e3)
    report("model_error_pct", model_error)
    report("band", measured["band"])
    report("icp_code", measured["icp_code"])
    report("vlock_v", measured["vlock_v"])
    report("kvco_mhz_per_v", measured["kvco"] / 1e6)
    report("icp_ua", icp * 1e6)
    report("icp_mismatch_pct", abs(measured["iup"] - measured["idn"]) / icp * 100)
    report("r_kohm", measured["r"] / 1e3)
    report("c1_pf", measured["c1"] * 1e12)
    report("c2_pf", measured["c2"] * 1e12)
    report("model_bw_mhz", bandwidth / 1e6)
    report("model_pm_deg", margin)
    report("vctrl_end_v", float(np.mean(raw["v(xip.vctrl)"][inside])))
    report("static_offset_ps", measured["offset"] * 1e12)
    report("time_points", measured["time_points"])
    report("cpu_s", measured["cpu_s"])
    model_at_edges = np.interp(ref_edges, ref_edges[after_step], model + baseline, left=np.nan)
    np.savetxt(work / "phase_error.txt", np.column_stack([ref_edges, errors, model_at_edges]),
               header="reference edge (s), fb minus ref (s), linear model (s)")
    say(f"{'settled' if settled else 'MISS, not settled'}: {before_step.sum() - 1} cycles before the step, "
        f"{after_step.sum() - 1} after it, start error {abs(errors[0]) * 1e12:.1f} ps, last ten cycles "
        f"{np.max(np.abs(errors[last])) * 1e12:.1f} ps, drift {drift_per_cycle(errors) * 1e12:.3f} ps a cycle, "
        f"frequency error {abs(out_freq / F_OUT - 1) * 1e6:.1f} ppm, model error {model_error:.1f}%")
    return settled


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"loop_full: {error}", file=sys.stderr)
        sys.exit(1)
