import numpy as np
import pytest

from gincolt import spice
from gincolt.spice import SimulationError


def test_read_wrdata_names_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0.0 1.8\n 1e-9 0.9 0.9\n 2e-9 1.8 0.0\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"] == pytest.approx([1.8, 0.9, 0.0])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0.0\n 1e-9 garbage\n",
    " time v(a) v(b)\n 0 0.0\n 1e-9 0.9\n",
    " time v(a)\n 0 nan\n 1e-9 0.9\n",
    " time v(a)\n 0 0.0\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt")


def test_read_measures_keeps_the_last_value():
    log = "tpd                 =  5.3e-11 targ= 1e-9\nfreq = 1.86e9\nfreq = 1.87e9\n"
    values = spice.read_measures(log)
    assert values["tpd"] == pytest.approx(5.3e-11)
    assert values["freq"] == pytest.approx(1.87e9)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xvco",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Error on line 12",
    "Warning: could not find a valid modelname",
])
def test_check_log_catches_failures(line):
    with pytest.raises(SimulationError):
        spice.check_log("Circuit: x\n" + line + "\n")


def test_check_log_passes_a_clean_log():
    spice.check_log("Circuit: x\nNote: Simulation executed from .control section\n")


def test_corner_needs_the_signoff_environment():
    with pytest.raises(SimulationError):
        spice.corner_from_environment({"SIGNOFF_CORNER": "tt_1v80_27c"})
    corner = spice.corner_from_environment({
        "SIGNOFF_CORNER": "tt_1v80_27c", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
        "SIGNOFF_DIR": "/d",
    })
    assert corner.vdd == pytest.approx(1.8)
    assert ".include /h.spice" in corner.includes


def test_print_figures_refuses_a_missing_value(capsys):
    spice.print_figures({"span_ps": 812.0})
    assert "span_ps = 812" in capsys.readouterr().out
    with pytest.raises(SimulationError):
        spice.print_figures({"span_ps": float("nan")})


def test_run_reports_a_failing_deck(tmp_path):
    deck = "bad deck\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, "bad", tmp_path)


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    deck = ("divider deck\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\n"
            "echo \"vb = $&v(b)\"\n.endc\n.end\n")
    log = spice.run(deck, "good", tmp_path)
    assert spice.read_measures(log)["vb"] == pytest.approx(0.9)
    assert np.isclose(spice.read_measures(log)["vb"], 0.9)


def test_transient_control_writes_what_it_saves():
    lines = spice.transient_control(1e-11, 2e-7, "run.txt", ["v(a)", "i(vdd)"], save=True)
    assert lines[0] == ".control" and lines[-2:] == [".endc", ".end"]
    assert "set num_threads=1" in lines
    assert lines.index("save v(a) i(vdd)") < lines.index("tran 1.0000e-11 2.000000e-07 0 1.0000e-11")
    assert "wrdata run.txt v(a) i(vdd)" in lines
    assert not any(line.startswith("save") for line in spice.transient_control(1e-11, 2e-7, "x", ["v(a)"]))


def test_run_echoes_marked_lines_as_they_come(tmp_path, capsys):
    deck = ("* echo\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\necho progress: half way\necho quiet line\n"
            "print v(a)\n.endc\n.end\n")
    log = spice.run(deck, "echo", tmp_path, echo="progress:")
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["progress: half way"]
    assert "quiet line" in log and "v(a) = 1" in log
    assert (tmp_path / "echo.log").read_text() == log


def test_run_with_echo_reports_a_failing_deck(tmp_path):
    with pytest.raises(SimulationError):
        spice.run("* bad\nx1 a b nosuch\n.control\nop\necho progress: x\n.endc\n.end\n", "bad", tmp_path,
                  echo="progress:")
