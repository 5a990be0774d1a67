"""Settling time of the duty loop from vcp = vcn."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import MeasurementError
from model.rawfile import read_raw
from model.waveform import duty_settling_time

BAND_PCT = 0.5
# index of the start-up case in the deck's case list
START_UP_CASE = 11


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # read how many cases the deck ran; a mismatch sample runs the binding cases alone
    try:
        log = (work / "run.log").read_text(errors="replace")
    except OSError as error:
        print(f"dcc_settle: {error}", file=sys.stderr)
        return 1
    counts = re.findall(r"(?m)^cases run: (\d+)\s*$", log)
    if not counts:
        print("dcc_settle: the deck's log gives no case count", file=sys.stderr)
        return 1
    if int(counts[-1]) < START_UP_CASE + 1:
        print(f"dcc_settle: {counts[-1]} cases run, so no start-up case to measure in this run", file=sys.stderr)
        return 0

    # measure the start-up case that the dcc deck wrote
    try:
        vectors = read_raw(work / "dcc_settle.raw")
        settle, final = duty_settling_time(vectors["time"], vectors["v(out)"], vdd / 2, BAND_PCT)
    except (MeasurementError, KeyError) as error:
        print(f"dcc_settle: {error}", file=sys.stderr)
        return 1

    print(f"dcc_settle: final duty {final:.3f} %", file=sys.stderr)
    print(f"settle_ns = {settle * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
