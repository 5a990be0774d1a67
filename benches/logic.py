#!/usr/bin/env python3
"""Logic testbench run."""

import contextlib
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spicerun import progress, report  # noqa: E402

TOPLEVEL = "ermdutysynth_logic"
TESTS = ROOT / "tests" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"
MODULES = ["test_logic", "test_registers", "test_calibration_rules", "test_quadrature"]


class RunError(RuntimeError):
    pass


def say(text):
    progress("logic", text)


@contextlib.contextmanager
def output_to_stderr():
    """Send the simulator's own output to stderr, so that stdout holds only figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build_bringup(work):
    from bringup.bringup import BuildError, build_library

    try:
        return build_library(output=work / "libermdutysynth_bringup.so")
    except BuildError as error:
        raise RunError(f"bring-up library: {error}") from None


def simulate(work, test_module, extra_env, results):
    """Compile the RTL and run cocotb modules in Icarus; return the results file."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOPLEVEL for source in sources):
        raise RunError(f"rtl/{TOPLEVEL}.sv is missing")
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    results = Path(results).resolve()
    with output_to_stderr():
        try:
            runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                         timescale=("1ns", "1ps"), always=True)
        except (RuntimeError, SystemExit) as error:
            raise RunError(f"RTL compile failed: {error}") from None
        try:
            runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=work / "sim_build",
                        test_dir=work, results_xml=str(results), extra_env=extra_env)
        except SystemExit as error:
            raise RunError(f"the simulator stopped with exit code {error.code}") from None
        except RuntimeError as error:
            raise RunError(f"the simulation could not run: {error}") from None
    if not results.is_file():
        raise RunError(f"no results file {results}")
    return results


def read_results(path):
    """Case names and the names of those that failed, from a JUnit results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"results file {path} is garbled: {error}") from None
    cases, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name", "?")
        cases.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not cases:
        raise RunError(f"results file {path} holds no case")
    return cases, failed


def main():
    work = work_folder()
    say(f"work folder {work}")

    say("building the bring-up library")
    library = build_bringup(work)

    say("running the cocotb cases in Icarus")
    environment = {"ERMDUTYSYNTH_MODEL": str(PARAMETERS), "ERMDUTYSYNTH_BRINGUP_LIB": str(library)}
    results = simulate(work, MODULES, environment, work / "results.xml")
    cases, failed = read_results(results)

    for name in failed:
        print(f"logic: failed case {name}", file=sys.stderr, flush=True)
    say(f"{len(cases) - len(failed)} of {len(cases)} cases passed")
    report("failures", len(failed))
    report("cases", len(cases))


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
