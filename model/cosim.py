import json
import math
import sys
import time
from dataclasses import asdict, is_dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL_SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOPLEVEL = "gincolt_ctrl"
TEST_MODULE = "model.cosim_bench"

SETTLE_TOLERANCE = 5e-12
SETTLED_WINDOW = 200

STATE_NAMES = ("off", "bias", "vco_start", "tail_trim", "band_search", "tail_again", "vco_gain",
               "acquire", "offset", "gain", "move", "lock", "manual")


class CosimError(RuntimeError):
    pass


def build(build_dir):
    """Compile gincolt_ctrl for Icarus once into build_dir."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL_SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                 build_args=["-g2012"], always=True, log_file=build_dir / "build.log")
    return runner


def params_dict(params):
    if is_dataclass(params):
        return asdict(params)
    if isinstance(params, dict):
        return params
    raise CosimError(f"parameters must be a Params or its dict, got {type(params).__name__}")


def run(cases, build_dir):
    """Runs every case in one Icarus process and returns one result a case.

    A case is a dict: params (Params or its dict), n_value, cycles (counted from the
    edge that takes the mode write), and optionally
    mode, seed, noise, initial (plant and harness hooks set before the start), events
    (hooks set at a cycle counted from the mode write: {"at": cycle, "set": {...}}),
    after_lock (the same, with "cycles" counted from the first cycle with locked high
    and both loops trained), setup (register writes before the mode write), writes
    ([cycle, address, data] after it) and probes (true to record the sequencer's state,
    its timer and amp_high at each edge)."""
    build_dir = Path(build_dir)
    runner = build(build_dir)
    prepared = []
    for index, case in enumerate(cases):
        for key in ("params", "n_value", "cycles"):
            if key not in case:
                raise CosimError(f"case {index} has no {key}")
        entry = dict(case)
        entry["params"] = params_dict(case["params"])
        entry.setdefault("name", f"case_{index}")
        prepared.append(entry)

    case_path = build_dir / "cosim_cases.json"
    result_path = build_dir / "cosim_results.json"
    case_path.write_text(json.dumps(prepared))
    result_path.unlink(missing_ok=True)

    # the simulator's Python takes this process's path, so the project root goes on it
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    started = time.perf_counter()
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                test_dir=build_dir, log_file=build_dir / "cosim.log",
                extra_env={"GINCOLT_COSIM_CASES": str(case_path),
                           "GINCOLT_COSIM_RESULTS": str(result_path)})
    elapsed = time.perf_counter() - started
    if not result_path.exists():
        raise CosimError(f"the co-simulation left no results; see {build_dir / 'cosim.log'}")
    raw = json.loads(result_path.read_text())
    if len(raw) != len(prepared):
        raise CosimError(f"{len(prepared)} cases asked, {len(raw)} ran; see {build_dir / 'cosim.log'}")

    total_cycles = sum(int(case["cycles"]) for case in prepared)
    results = []
    for case, result in zip(prepared, raw):
        if "error" in result:
            raise CosimError(f"{case['name']}: {result['error']}")
        results.append(summarise(case, result))
    for result in results:
        result["cycles_per_second"] = total_cycles / elapsed
    return results


def summarise(case, result):
    """Every trace starts at the edge that takes the mode write."""
    record = result["record"]
    fref = case["params"]["fref"]
    start = result["mode_cycle"]
    if start is None:
        raise CosimError(f"{case['name']}: the mode write never went out")

    def trace(name, kind=int):
        values = record[name][start:]
        if kind is float:
            return np.array([math.nan if value is None else value for value in values])
        return np.array(values, dtype=kind)

    offset = trace("offset", float)
    locked = trace("locked")
    probes = {name: trace(name, float) for name in ("state_now", "timer", "amp_high_edge") if name in record}
    status = trace("status")
    final = result["final"]
    final_status = final["status"]
    final_trim = final["trim"]

    rises = np.nonzero(np.diff(np.concatenate([[0], locked])) == 1)[0]
    lock_cycle = int(rises[-1]) if len(rises) and locked[-1] else None
    settle = settled_cycle(offset)
    state = final_status & 0xF
    return {
        "name": case["name"],
        "offset": offset,
        "lock_cycle": lock_cycle,
        "lock_time_us": None if settle is None else settle / fref * 1e6,
        "state": status & 0xF,
        "status_trace": status,
        "locked": locked,
        "trained": trace("trained"),
        "cal_failed": trace("cal_failed"),
        "gain": trace("gain"),
        "last_count": trace("last_count"),
        "sf_trim": trace("sf_trim"),
        "band": trace("band"),
        "amp": trace("amp"),
        "cp_trim": trace("cp_trim"),
        "code": trace("code"),
        "vctrl": trace("vctrl", float),
        "count": trace("count"),
        "registers": final["registers"],
        "probes": probes,
        "product_checks": final["product_checks"],
        "product_error_count": final["product_error_count"],
        "product_errors": final["product_errors"],
        "status": {
            "state": STATE_NAMES[state] if state < len(STATE_NAMES) else "unknown",
            "locked": bool(final["locked"]),
            "cal_failed": bool(final["cal_failed"]),
            "write_refused": bool(final_status >> 6 & 1),
            "lock_lost": bool(final_status >> 7 & 1),
            "restarts": final_status >> 8 & 0xF,
            "trained": bool(final_status >> 12 & 1),
            "band": final_trim & 7,
            "amp": final_trim >> 3 & 3,
            "cp_trim": final_trim >> 5 & 3,
            "sf_trim": final_trim >> 8 & 0xFF,
            "gain": final["gain"],
        },
    }


def settled_cycle(offset, tolerance=SETTLE_TOLERANCE, window=SETTLED_WINDOW):
    """First cycle after which every offset stays within tolerance of the settled mean.

    The settled mean is that of the last window cycles. A series that is not within
    tolerance of it over that whole window has not settled, and gives None."""
    offset = np.asarray(offset, dtype=float)
    if offset.ndim != 1 or len(offset) < window:
        raise CosimError(f"a settled mean needs {window} cycles or more, got {offset.size}")
    tail = offset[-window:]
    if np.isnan(tail).any():
        return None
    mean = tail.mean()
    outside = np.isnan(offset) | (np.abs(offset - mean) > tolerance)
    if outside[-window:].any():
        return None
    indices = np.nonzero(outside)[0]
    return int(indices[-1]) + 1 if len(indices) else 0


def cold_start(params, n_value, cycles, build_dir, perturb=None, seed=1, noise=False):
    """Cold start of gincolt_ctrl around the plant at one channel.

    perturb holds plant hooks set from the start (dtc_gain_scale, amplitude_scale,
    frequency_offset_hz, static_error_shift_s). Returns the per-cycle offset (fb
    minus ref, s, from the mode write on), the cycle of lock counted from the mode
    write, lock_time_us and the final status, with the other traces of run()."""
    case = {"params": params, "n_value": n_value, "cycles": cycles, "seed": seed, "noise": noise,
            "initial": dict(perturb or {}), "name": f"cold_start_{n_value}"}
    return run([case], build_dir)[0]
