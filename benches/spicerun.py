"""ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Operating-point and transient iteration limits, so a run that cannot converge stops by count.
# One gmin and one source step select ngspice's dynamic stepping: the fixed-step forms fail on
# bias_cgm and fall back to a transient operating point that can land in its low-current state.
ITERATION_OPTIONS = ".option itl1=300 itl2=200 itl4=50 gminsteps=1 srcsteps=1"

ERROR_PATTERN = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$")


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.work = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.name = os.environ.get("SIGNOFF_CORNER", "?")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        # signoff leaves the seed empty where a bench has no mismatch samples
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    def includes(self, *hierarchy):
        """The corner's models and cells, the oscillator's hierarchy file, then the hierarchy files named."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "spice" / name}"' for name in ("vco_ring.sp", *hierarchy)]
        return "\n".join(lines)

    def levels(self, bits):
        """Static control levels as voltage sources."""
        return "\n".join(f"v{name} {name} 0 {self.vdd if value else 0}" for name, value in bits.items())


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(bench, text):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def bits(prefix, value, width=4):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def ring_kick(instance, vdd):
    """Stop state of the ring core, which starts the ring at once on release."""
    return f"v({instance}.xcore.n1)=0 v({instance}.xcore.n2)={vdd} v({instance}.xcore.n3)={vdd}"


def divider_state(instance, vdd):
    """.ic assignments that start a divider one input edge before a divider edge.

    The TSPC cells have no DC state of their own, so a deck that holds the divider
    converges in its operating point only from these.
    """
    levels = {"xcell1.a": vdd, "xcell1.m": 0, "xcell2.a": 0, "xcell2.m": vdd, "xcell2.xa": 0,
              "xcell2.ya": vdd, "xcell2.ym": 0, "xcell3.a": 0, "xcell3.m": vdd, "xcell4.a": 0, "xcell4.m": vdd}
    return " ".join(f"v({instance}.{node})={value:g}" for node, value in levels.items())


def run_ngspice(work, name, deck):
    """Run one deck in work and return its log; any ngspice error fails the bench.

    Every deck bounds itself by counts (iteration limits, stop time and step), so no
    wall-clock limit is set here.
    """
    return run_ngspice_timed(work, name, deck)[0]


def run_ngspice_timed(work, name, deck):
    """run_ngspice, with the CPU seconds of this ngspice process alone.

    The CPU time is read from the child's own resource usage, so decks that run
    side by side in threads each get their own figure.
    """
    work = Path(work)
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.log"
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [match for match in ERROR_PATTERN.finditer(text) if "no error" not in match.group(0).lower()]
    if child.returncode != 0 or bad:
        lines = "; ".join(match.group(0).strip() for match in bad[:3])
        raise BenchError(f"{name}: ngspice failed ({child.returncode}): {lines}")
    return text, usage.ru_utime + usage.ru_stime


def values(text, name):
    """Every value printed as 'name = number' in a log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"no value {name} in the log")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise BenchError(f"{name} is not a number in the log: {found}") from None


def time_points(text):
    """Transient time points that ngspice counted in a run."""
    found = re.findall(r"(?m)^\s*Transient timepoints\s*=?\s*(\d+)", text)
    if not found:
        raise BenchError("the log has no count of transient time points (rusage missing)")
    return int(found[-1])
