import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_table

CASE = Path(__file__).resolve().parent / "cases" / "model_table"


def test_figures_of_a_corner():
    values = model_table.read_values(CASE / "values.csv")
    tt = model_table.corner_figures(values, "tt_1v80_27c")
    assert tt["bandwidth"] == "0.800 to 1.200 MHz"
    assert tt["phase_margin"] == "57.0 deg"
    assert tt["spur"] == "-50.0 dBc"
    assert tt["lock_time"] == "25.00 us"
    assert model_table.corner_figures(values, "ss_1v71_85c")["bandwidth"] == "0.700 to 1.100 MHz"


def test_the_worst_in_either_order(tmp_path):
    text = (CASE / "values.csv").read_text().splitlines()
    swapped = [text[0]] + list(reversed(text[1:]))
    (tmp_path / "values.csv").write_text("\n".join(swapped) + "\n")
    values = model_table.read_values(tmp_path / "values.csv")
    tt = model_table.corner_figures(values, "tt_1v80_27c")
    assert tt["spur"] == "-50.0 dBc" and tt["lock_time"] == "25.00 us" and tt["phase_margin"] == "57.0 deg"


def test_jitter_parts_and_their_sum():
    parts = model_table.read_jitter(CASE / "model" / "tt_1v80_27c" / "command.log")
    assert parts["vco_tank"] == 0.3 and parts["vco_tail"] == 0.4
    text = model_table.render(CASE, "run")
    assert "   * - Root sum of squares\n     - 0.500\n     - 0.500\n     - 0.500" in text
    assert "(run)" in text


def test_a_missing_row_fails(tmp_path):
    lines = [line for line in (CASE / "values.csv").read_text().splitlines() if not line.startswith("lock_time,ss")]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(model_table.TableError, match="lock_time has no value at ss_1v71_85c"):
        model_table.corner_figures(model_table.read_values(tmp_path / "values.csv"), "ss_1v71_85c")


def test_a_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\njitter,tt_1v80_27c,abc,ps,schematic\n")
    with pytest.raises(model_table.TableError, match="no number"):
        model_table.read_values(tmp_path / "values.csv")


def test_a_missing_or_garbled_log_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    log = tmp_path / "run" / "model" / "ff_1v89_m40c" / "command.log"
    log.write_text(log.read_text().replace("dtc 0.000 ps", "dtc zero ps"))
    with pytest.raises(model_table.TableError, match="unreadable"):
        model_table.render(tmp_path / "run", "run")
    log.unlink()
    with pytest.raises(model_table.TableError, match="no such file"):
        model_table.render(tmp_path / "run", "run")
