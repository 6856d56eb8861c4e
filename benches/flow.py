import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import os
import resource
import subprocess
import time

from flow_report import ReportError, read

ROOT = Path(__file__).resolve().parents[1]
REPORT = "reports/sky130hd/gincolt_ctrl/base/6_gincolt.rpt"


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"

    started = time.perf_counter()
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env={**os.environ, "FLOW_WORK": str(work)})
    wall = time.perf_counter() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s processor, in {work}")
    if run.returncode != 0:
        print(f"FAIL the flow exited with {run.returncode}")
        return 1

    try:
        figures = read(work / REPORT)
    except ReportError as error:
        print(f"FAIL {error}")
        return 1

    print(f"worst setup at the {figures['setup_corner']} corner, worst hold at the {figures['hold_corner']} corner")
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2"):
        print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
