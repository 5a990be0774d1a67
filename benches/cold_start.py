"""Cold starts of the logic around a fitted model."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import RunError, read_results, simulate  # noqa: E402
from benches.spicerun import BenchError, progress  # noqa: E402


def cold_start(parameter_file, n_values, work_dir):
    """Cold start the logic at each N and return (n, lock_time_s, phase_error_s, cal_error).

    lock_time_s and phase_error_s are None for a run that ended in cal_error. A run that
    neither locks nor fails calibration within the reference-cycle bound of the cocotb
    test, a crash or a missing result raises BenchError.
    """
    n_values = [int(n) for n in n_values]
    if not n_values:
        raise BenchError("cold start needs at least one N")
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise BenchError(f"model parameters {parameter_file} not found")
    work = Path(work_dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    output = work / "cold_start.json"
    if output.exists():
        output.unlink()

    progress("cold_start", f"N = {n_values} in {work}")
    environment = {"ERMDUTYSYNTH_MODEL": str(parameter_file),
                   "ERMDUTYSYNTH_COLD_N": ",".join(str(n) for n in n_values),
                   "ERMDUTYSYNTH_COLD_OUT": str(output)}
    try:
        results = simulate(work, "test_cold_start", environment, work / "results.xml")
        _, failed = read_results(results)
    except RunError as error:
        raise BenchError(f"cold start: {error}") from None
    if failed:
        raise BenchError("the cold start test failed; its message is in the simulator output above")
    if not output.is_file():
        raise BenchError(f"cold start wrote no result file {output}")

    runs = [tuple(row) for row in json.loads(output.read_text())]
    if [run[0] for run in runs] != n_values:
        raise BenchError(f"cold start returned N = {[run[0] for run in runs]} for {n_values}")
    return runs
