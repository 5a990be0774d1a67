#!/usr/bin/env python3
"""Closed-loop transistor bench at N = 24."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop_model import LoopParameters, crossover, model_error_pct, phase_step_response  # noqa: E402
from model.rawfile import read_raw  # noqa: E402
from model.spur import reference_spur_dbc  # noqa: E402
from model.waveform import crossings, frequency, paired_reference_edges, phase_errors  # noqa: E402

N = 24
F_REF = 50e6
F_OUT = N * F_REF
STEP_S = 200e-12
STEP_AT = 0.1e-6
STOP = 1.5e-6
LAST_CYCLES = 10
TARGET_BANDWIDTH = 1.7e6
DIVIDE_BITS = {"p3": 1, "p2": 0, "p1": 0, "p0": 0, "ext": 0}
SAMPLING_DELAY = 0.5 / F_REF

# Time limits of one ngspice run in seconds, so that a stalled operating point fails the bench early
SHORT_RUN_LIMIT = 600
MAIN_RUN_LIMIT = 4000

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "?")
VMID = VDD / 2
VLOW = 0.4
VHIGH = VDD - 0.4

# DCC capacitor start, from the dcc bench's settled state
DCC_START = 0.885 * VDD / 1.8

# Hold the PFD in reset through the operating point, whose flip-flops would otherwise settle mid-rail
PFD_RELEASE = f"vpfd_rst pfd_rst 0 pwl(0 {VDD} 0.5n {VDD} 0.6n 0)"

# The bias block that feeds every partial deck
BIAS = "xbias pd iref_vco iref_cp ib_int1 ib_int2 ib_pump ib_dacp ib_dacn vlo vmid vhi vdd 0 bias_cgm"

# Hold one ring node low for the operating point, so the ring starts at once with its bias settled
RING_KICK = "v({}.n1)=0"


class BenchError(RuntimeError):
    pass


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def includes():
    spice = ROOT / "spice"
    return "\n".join([f'.include "{HEADER}"', f'.include "{NETLIST}"',
                      f'.include "{spice / "divider.sp"}"', f'.include "{spice / "dcc.sp"}"',
                      f'.include "{spice / "ermdutysynth.sp"}"'])


def levels(bits):
    return "\n".join(f"v{name} {name} 0 {VDD if value else 0}" for name, value in bits.items())


def run_ngspice(name, deck):
    """Run one deck and return its log; any ngspice error fails the bench."""
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    log = WORK / f"{name}.log"
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=MAIN_RUN_LIMIT if name == "loop" else SHORT_RUN_LIMIT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice did not finish in time") from None
    text = log.read_text(errors="replace")
    bad = re.findall(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    bad = [line for line in bad if "no error" not in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return text


def values(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value {name} in the log")
    return [float(value) for value in found]


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def pump_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(4)}


def oscillator_deck(band, vctrl):
    """Bias, ring, splitter and divider with the first DCC integrator as the splitter's load."""
    controls = {"pd": 0, "vco_en": 1, **band_bits(band), **DIVIDE_BITS}
    return f"""* oscillator band {band} vctrl {vctrl:.3f}
{includes()}
vsupply vdd 0 {VDD}
{levels(controls)}
vctrl vctrl 0 {vctrl}
{BIAS}
xvco vctrl band3 band2 band1 band0 vco_en iref_vco vco_out vdd 0 vco_ring
xsplit vco_out ckp ckn vdd 0 splitter
xdiv ckp p3 p2 p1 p0 ext fb vdd 0 divider
xint ckp ckn o1p o1n vcm vcm ib_int1 vdd 0 dcc_integrator
vcm vcm 0 {DCC_START}
cfb fb 0 15f
.ic {RING_KICK.format("xvco")}
.option method=trap klu
.control
set num_threads=1
tran 10p 16n
meas tran tfirst when v(ckp)={VDD / 2} rise=1 td=4n
meas tran tlast when v(ckp)={VDD / 2} rise=6 td=4n
let fosc = 5/(tlast - tfirst)
print fosc
.endc
.end
"""


def oscillator_frequency(band, vctrl):
    """Frequency at the splitter output with vctrl held."""
    text = run_ngspice(f"vco_b{band}_{vctrl:.3f}", oscillator_deck(band, vctrl))
    return values(text, "fosc")[-1]


def choose_band():
    """Binary search at vmid, as the start-up logic does, then the nearer neighbour."""
    band, tried = 0, {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        tried[trial] = oscillator_frequency(trial, VMID)
        progress(f"band {trial} at vmid: {tried[trial] / 1e6:.1f} MHz")
        if tried[trial] <= F_OUT:
            band = trial
    if band not in tried:
        tried[band] = oscillator_frequency(band, VMID)
    neighbour = band + 1 if tried[band] < F_OUT else band - 1
    if 0 <= neighbour <= 15 and neighbour not in tried:
        tried[neighbour] = oscillator_frequency(neighbour, VMID)
    return min(tried, key=lambda key: abs(tried[key] - F_OUT)), tried


def tuning(band):
    """Lock voltage and gain from the tuning curve around 1200 MHz."""
    # The ends of the range are left to the vco bench: the whole-chain operating point fails there at ff_cold_high
    points = np.linspace(VLOW, VHIGH, 5)[1:4]
    freqs = np.array([oscillator_frequency(band, v) for v in points])
    progress("tuning: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in zip(points, freqs)))
    if not (freqs.min() < F_OUT < freqs.max()):
        raise BenchError(f"band {band} does not reach {F_OUT / 1e6:.0f} MHz inside {points[0]:.2f} to {points[-1]:.2f} V")
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"band {band} tuning is not monotonic")
    vlock = float(np.interp(F_OUT, freqs, points))
    near = [vlock - 0.05, vlock + 0.05]
    fine = [oscillator_frequency(band, v) for v in near]
    kvco = (fine[1] - fine[0]) / (near[1] - near[0])
    vlock = near[0] + (F_OUT - fine[0]) / kvco
    return vlock, kvco


def pump_current(code, vout):
    """Up and down currents into a held output at the lock voltage."""
    controls = {"cp_en": 1, **pump_bits(code), "pd": 0}
    deck = f"""* pump current code {code}
{includes()}
vsupply vdd 0 {VDD}
{levels(controls)}
{BIAS}
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp out vdd 0 cp
vup up 0 {{upv}}
vupb upb 0 {{vdd - upv}}
vdn dn 0 {{dnv}}
vdnb dnb 0 {{vdd - dnv}}
vout out 0 {vout}
.param upv={VDD} dnv=0
cload1 iref_vco 0 1f
.control
set num_threads=1
op
let iup = i(vout)
print iup
alterparam upv=0
alterparam dnv={VDD}
reset
op
let idn = -i(vout)
print idn
.endc
.end
"""
    text = run_ngspice(f"pump_{code}", deck)
    return values(text, "iup")[-1], values(text, "idn")[-1]


def filter_values():
    """R, C1 and C2 fitted to the filter's admittance from an AC sweep."""
    controls = {"preset_en": 0, "preset_sel1": 0, "preset_sel0": 1}
    deck = f"""* loop filter admittance
{includes()}
vsupply vdd 0 {VDD}
{levels(controls)}
xlf vctrl preset_en preset_sel1 preset_sel0 vmid vmid vmid vdd 0 loop_filter
vmidtap vmid 0 {VMID}
vdrive vctrl 0 dc {VMID} ac 1
.control
set num_threads=1
ac dec 20 10k 1g
let y = -i(vdrive)
wrdata filter_ac.txt real(y) imag(y)
.endc
.end
"""
    run_ngspice("filter", deck)
    data = np.loadtxt(WORK / "filter_ac.txt")
    omega = 2 * np.pi * data[:, 0]
    admittance = data[:, 1] + 1j * data[:, 3]
    return fit_filter(omega, admittance)


def fit_filter(omega, admittance):
    from scipy.optimize import least_squares

    def model(x):
        r, c1, c2 = np.exp(x)
        s = 1j * omega
        return s * c2 + s * c1 / (1 + s * r * c1)

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([20e3, 22e-12, 0.8e-12]))
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.05:
        raise BenchError(f"the filter does not fit R + C1 || C2 (worst error {worst:.1%})")
    return tuple(np.exp(fit.x))


def reference_edges(first_edge):
    """Rising-edge times of the reference, earlier by the step after STEP_AT."""
    times = first_edge + np.arange(0, int(STOP * F_REF) + 2) / F_REF
    return np.where(times >= STEP_AT, times - STEP_S, times)


def reference_source(edges):
    """A PWL source with 0.2 ns edges and half-period pulses, through 50 ohm."""
    points = [(0.0, 0.0)]
    for edge in edges:
        if edge - 0.1e-9 <= points[-1][0]:
            continue
        points += [(edge - 0.1e-9, 0.0), (edge + 0.1e-9, VDD), (edge + 0.5 / F_REF - 0.1e-9, VDD), (edge + 0.5 / F_REF + 0.1e-9, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vrefsrc refsrc 0 pwl({body})\nrref refsrc ref 50"


def closed_loop_deck(band, code, vlock, edges, stop, save):
    controls = {"pd": 0, "vco_en": 1, "cp_en": 1, "preset_en": 0, "preset_sel1": 0,
                "preset_sel0": 1, "dcc_en": 1, **band_bits(band), **pump_bits(code), **DIVIDE_BITS,
                **{f"dacp{bit}": 0 for bit in range(4)}, **{f"dacn{bit}": 0 for bit in range(4)}}
    source = reference_source(edges) if len(edges) else "vrefsrc ref 0 0"
    return f"""* closed loop band {band} code {code}
{includes()}
vsupply vdd 0 {VDD}
{levels(controls)}
{PFD_RELEASE}
{source}
xip ref pd vco_en pfd_rst cp_en preset_en preset_sel1 preset_sel0
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0 ext
+ dcc_en dacp3 dacp2 dacp1 dacp0 dacn3 dacn2 dacn1 dacn0
+ out fb inwin vdd 0 ermdutysynth
cout out 0 0.5p
cfb fb 0 10f
cinwin inwin 0 5f
.ic v(xip.vctrl)={vlock} v(xip.xlf.c1)={vlock} v(xip.xdcc.vcp)={DCC_START} v(xip.xdcc.vcn)={DCC_START}
+ {RING_KICK.format("xip.xvco")}
.option method=trap klu
.control
set num_threads=1
save {save}
tran 10p {stop} 0 {1 / F_OUT / 50:.4e}
write loop.raw
rusage all
.endc
.end
"""


def refbuf_delay():
    deck = f"""* reference buffer delay
{includes()}
vsupply vdd 0 {VDD}
vrefsrc refsrc 0 pulse(0 {VDD} 2n 0.2n 0.2n 9.8n 20n)
rref refsrc ref 50
xrefbuf ref refck vdd 0 refbuf
cpfd refck 0 5f
.control
set num_threads=1
tran 2p 30n
meas tran tdelay trig v(ref) val={VDD / 2} rise=2 targ v(refck) val={VDD / 2} rise=2
print tdelay
.endc
.end
"""
    return values(run_ngspice("refbuf", deck), "tdelay")[-1]


def static_offset(code, vlock):
    """Divider lag at which the PFD and pump deliver no net charge, vctrl held at the lock voltage."""
    controls = {"pd": 0, "cp_en": 1, **pump_bits(code)}
    deck = f"""* static phase offset
{includes()}
vsupply vdd 0 {VDD}
{levels(controls)}
{PFD_RELEASE}
{BIAS}
vrefsrc refsrc 0 pulse(0 {VDD} 5n 0.2n 0.2n 9.8n 20n)
rref refsrc ref 50
xrefbuf ref refck vdd 0 refbuf
vfbsrc fbsrc 0 pulse(0 {VDD} {{5e-9 + lag}} 0.1n 0.1n 9.8n 20n)
rfb fbsrc fb 300
cfb fb 0 15f
xpfd refck fb pfd_rst up upb dn dnb inwin vdd 0 pfd
xcp up upb dn dnb cp_en icp3 icp2 icp1 icp0 iref_cp vctrl vdd 0 cp
vctrl vctrl 0 {vlock}
.param lag=0
.option method=trap klu
.control
set num_threads=1
foreach trial 0 60p
alterparam lag=$trial
reset
tran 5p 105n
meas tran charge integ i(vctrl) from=45n to=105n
meas tran tref when v(refck)={VDD / 2} rise=3
meas tran tfb when v(fb)={VDD / 2} rise=3
let offset_skew = tfb - tref
let offset_charge = charge
print offset_skew offset_charge
end
.endc
.end
"""
    text = run_ngspice("offset", deck)
    skews, charges = values(text, "offset_skew"), values(text, "offset_charge")
    if len(skews) != 2 or len(charges) != 2 or charges[1] == charges[0]:
        raise BenchError("the static offset runs did not give two charges")
    return skews[0] - charges[0] * (skews[1] - skews[0]) / (charges[1] - charges[0])


def main():
    progress(f"corner {CORNER}, vdd {VDD} V")
    band, tried = choose_band()
    vlock, kvco = tuning(band)
    progress(f"band {band}, lock at {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")

    r, c1, c2 = filter_values()
    unit = np.mean(pump_current(5, vlock)) / 5
    code = int(np.clip(round(2 * np.pi * N * TARGET_BANDWIDTH / (r * kvco * unit)), 1, 15))
    iup, idn = pump_current(code, vlock)
    icp = (iup + idn) / 2
    progress(f"R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, code {code}, "
             f"Iup {iup * 1e6:.2f} uA, Idn {idn * 1e6:.2f} uA")

    # Align the reference with the first divider edge less the static offset, so the loop starts settled
    delay = refbuf_delay()
    offset = static_offset(code, vlock)
    text = run_ngspice("align", closed_loop_deck(band, code, vlock, [], "40n", "v(fb)").replace("write loop.raw", "write align.raw"))
    raw = read_raw(WORK / "align.raw")
    fb_edges = crossings(raw["time"], raw["v(fb)"], VDD / 2, "rise")
    if len(fb_edges) < 1:
        raise BenchError("no divider edge in the first 40 ns")
    edges = reference_edges(fb_edges[0] - delay - offset)
    progress(f"first divider edge at {fb_edges[0] * 1e9:.3f} ns, reference buffer delay {delay * 1e12:.1f} ps, "
             f"static offset {offset * 1e12:.1f} ps")

    # Run the whole transistor loop
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice("loop", closed_loop_deck(band, code, vlock, edges, f"{STOP:.3e}",
                                                "v(ref) v(xip.refck) v(fb) v(out) v(xip.vctrl) i(vsupply)"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = {"band": band, "icp_code": code, "vlock_v": vlock, "kvco": kvco, "iup": iup, "idn": idn,
                "r": r, "c1": c1, "c2": c2, "offset": offset, "time_points": values(text, "Transient timepoints")[-1],
                "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)}
    analyse(read_raw(WORK / "loop.raw"), measured)


def analyse(raw, measured):
    """Figures of the locked loop and its agreement with the linear model."""
    time = raw["time"]
    fb_edges = crossings(time, raw["v(fb)"], VDD / 2, "rise")
    ref_edges = paired_reference_edges(crossings(time, raw["v(xip.refck)"], VDD / 2, "rise"), fb_edges)
    errors = phase_errors(ref_edges, fb_edges)
    after_step = ref_edges >= STEP_AT
    if after_step.sum() < LAST_CYCLES + 3:
        raise BenchError("too few reference edges after the step")
    start_error = errors[after_step][0]
    last = slice(-LAST_CYCLES, None)
    window = (ref_edges[-LAST_CYCLES - 1], ref_edges[-1])

    out_freq = frequency(time, raw["v(out)"], VDD / 2, *window)
    out_edges = crossings(time, raw["v(out)"], VDD / 2, "rise")
    # Start one output period early, so the edges span whole reference cycles
    out_edges = out_edges[(out_edges >= window[0] - 1.5 / F_OUT) & (out_edges <= window[1])]
    spur = reference_spur_dbc(out_edges, F_REF)
    inside = (time >= window[0]) & (time <= window[1])
    supply = -np.trapezoid(raw["i(vsupply)"][inside], time[inside]) / (window[1] - window[0])

    # Compare with the linear model of the same step
    icp = (measured["iup"] + measured["idn"]) / 2
    parameters = LoopParameters(kvco_hz_per_v=measured["kvco"], icp_a=icp, r_ohm=measured["r"],
                                c1_f=measured["c1"], c2_f=measured["c2"], n=N, f_ref_hz=F_REF,
                                delay_s=SAMPLING_DELAY)
    bandwidth, margin = crossover(parameters)
    # The model describes the change from the settled error before the step, static offset removed
    if (~after_step).sum() < 1:
        raise BenchError("no reference edge before the step")
    baseline = errors[~after_step][-1]
    step_times = ref_edges[after_step] - ref_edges[after_step][0]
    model = phase_step_response(parameters, STEP_S, step_times)
    model_error = model_error_pct(step_times, errors[after_step] - baseline, step_times, model, STEP_S)

    report("start_error_ps", abs(start_error) * 1e12)
    report("phase_error_ps", np.max(np.abs(errors[last])) * 1e12)
    report("freq_error_ppm", abs(out_freq / F_OUT - 1) * 1e6)
    report("spur_dbc", spur)
    report("power_mw", supply * VDD * 1e3)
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
    report("error_before_step_ps", baseline * 1e12)
    report("static_offset_ps", measured["offset"] * 1e12)
    report("time_points", measured["time_points"])
    report("cpu_s", measured["cpu_s"])
    np.savetxt(WORK / "phase_error.txt", np.column_stack([ref_edges, errors, np.interp(ref_edges, ref_edges[after_step], model + baseline, left=np.nan)]),
               header="reference edge (s), fb minus ref (s), linear model (s)")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
