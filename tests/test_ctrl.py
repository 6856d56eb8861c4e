import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "ctrl"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

UNITS = {
    "gincolt_pump_trim": ["pump_trim_rule"],
    "gincolt_gain_loop": ["gain_loop_sign_and_pipeline", "gain_loop_coarse_step", "gain_loop_ends",
                          "gain_loop_edge_rule"],
    "gincolt_offset_loop": ["offset_loop_direction_and_ends"],
    "gincolt_gain_scale": ["gain_scale_known_answers"],
    "gincolt_ctrl": ["register_refusals", "hold_rule", "band_choice", "mode_writes"],
}


def run_unit(toplevel, tests):
    runner_module = importlib.import_module("cocotb_tools.runner")
    runner = runner_module.get_runner("icarus")
    build_dir = BUILD / toplevel
    runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=build_dir, build_args=["-g2012"],
                 always=True, log_file=build_dir / "build.log")
    results = runner.test(test_module="ctrl_units", hdl_toplevel=toplevel, build_dir=build_dir,
                          test_dir=ROOT / "tests" / "cases" / "logic", testcase=tests,
                          results_xml=str(build_dir / "results.xml"), log_file=build_dir / "test.log")
    total, failed = runner_module.get_results(results)
    log = (build_dir / "test.log").read_text()
    assert total == len(tests), log[-3000:]
    assert failed == 0, log[-3000:]


@pytest.mark.parametrize("toplevel", sorted(UNITS))
def test_unit(toplevel):
    run_unit(toplevel, UNITS[toplevel])
