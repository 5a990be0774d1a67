#!/usr/bin/env python3
"""Icarus reset test of the logic."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.spicerun import BenchError, progress, report  # noqa: E402

BENCH = "reset"
TESTBENCH = ROOT / "tests" / "reset" / "reset_tb.sv"
COUNT_LINE = re.compile(r"(?m)^reset_tb: unknown bits (\d+)\s*$")


def say(text):
    progress(BENCH, text)


def sources():
    """The RTL, then the testbench."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no SystemVerilog files in rtl/")
    if not TESTBENCH.is_file():
        raise BenchError(f"the testbench {TESTBENCH.relative_to(ROOT)} is missing")
    return rtl + [TESTBENCH]


def compile_testbench(work, files):
    image = Path(work) / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + [str(path) for path in files]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed ({done.returncode}): {done.stderr.strip()}")
    return image


def simulate(work, image, hold_reset=True):
    """Run the compiled testbench and return what it printed."""
    command = ["vvp", "-n", str(image)] + ([] if hold_reset else ["+no_reset"])
    done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (Path(work) / "reset_tb.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("reset_tb: "):
            say(line[len("reset_tb: "):])
    if done.returncode != 0:
        raise BenchError(f"vvp failed ({done.returncode}): {done.stderr.strip()}")
    return done.stdout


def unknown_outputs(text):
    """The count of unknown output bits that the testbench printed."""
    found = COUNT_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one count of unknown bits from the testbench, found {len(found)}")
    return int(found[0])


def run(work, hold_reset=True):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    say("compiling rtl/*.sv and the testbench with iverilog -g2012")
    image = compile_testbench(work, sources())

    say("simulating" + ("" if hold_reset else " with reset never asserted"))
    return unknown_outputs(simulate(work, image, hold_reset))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-reset", action="store_true",
                        help="never assert reset, to show that the test sees unknown outputs")
    parser.add_argument("--work", type=Path, help="work folder (default SIGNOFF_DIR, else a new temporary one)")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset-")
    try:
        count = run(work, hold_reset=not args.no_reset)
    except (BenchError, OSError) as error:
        say(f"failed: {error}")
        return 1
    report("unknown_outputs", count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
