import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table

CASE = Path(__file__).resolve().parent / "cases" / "results" / "table.md"


def test_each_row_gets_the_source_of_its_bench():
    known = results_table.specs(results_table.ROOT / "signoff" / "gincolt.toml")
    text = results_table.render(results_table.read_table(CASE.read_text()), known, "run")
    blocks = text.split("   * - ")[2:]
    assert len(blocks) == 3
    assert blocks[0].rstrip().endswith("- schematic")
    assert blocks[1].rstrip().endswith("- model, on block runs of the schematic and the extracted DTC")
    assert "behavioural VCO and dividers" in blocks[2].splitlines()[-1]
    assert "- 1.29" in blocks[1] and "- ff_1v89_m40c" in blocks[1]


def test_sources_by_figure():
    assert results_table.source("model.jitter_rms_ps").startswith("model")
    assert results_table.source("modelling.x") == "schematic"
    assert results_table.source("logic.failures").startswith("RTL")
    assert results_table.source("loop.count_errors") == "schematic and extracted DTC"
    assert results_table.source("loop.settle_error_ps").endswith("fitted at the corner")
    assert results_table.source("dtc.step_max_ps") == "extracted"
    assert results_table.source("vco.f_low_ghz") == "schematic"


def test_an_unknown_row_fails():
    rows = results_table.read_table(CASE.read_text())
    rows[0]["Row"] = "A row that no configuration has"
    with pytest.raises(results_table.TableError):
        results_table.render(rows, results_table.specs(results_table.ROOT / "signoff" / "gincolt.toml"), "run")


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n| a | b |\n",
                                  CASE.read_text().replace("| dBc |", "|")])
def test_a_garbled_table_fails(text):
    with pytest.raises(results_table.TableError):
        results_table.read_table(text)


def test_a_missing_table_fails(tmp_path):
    assert results_table.main(["results_table.py", str(tmp_path / "table.md"), "run"]) == 1


def test_an_escaped_bar_stays_in_its_cell():
    line = "| Largest \\|Vgs\\| of any device | at most 1.98 | 1.9 | V | ff_1v89_m40c | 1.7 | 1.9 | met |"
    cells = results_table.cells_of(line)
    assert len(cells) == 8 and cells[0] == "Largest \\|Vgs\\| of any device"


def test_the_drawn_dtc_rows_read_as_extracted():
    known = results_table.specs(results_table.ROOT / "signoff" / "dtc.toml")
    table = CASE.parent / "table_dtc.md"
    text = results_table.render(results_table.read_table(table.read_text()), known, "run")
    assert text.rstrip().endswith("- extracted")
    with pytest.raises(results_table.TableError):
        # the top configuration has no such row
        results_table.render(results_table.read_table(table.read_text()),
                             results_table.specs(results_table.ROOT / "signoff" / "gincolt.toml"), "run")
