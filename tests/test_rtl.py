import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gincolt.spice import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"
BUILD = ROOT / "build" / "rtl"
SMOKE = ROOT / "build" / "cosim" / "smoke"

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
OUTPUTS = ["s1", "s0"] + [f"code{bit}" for bit in range(9, -1, -1)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, **options):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, **options)
    return result, result.stdout + result.stderr


def dsm_reference(frac, gain, cycles, integer_mode=False):
    """Modulus select, DTC code and residue that the logic issues at each active edge."""
    acc, rows = 0, []
    for _ in range(cycles):
        if integer_mode:
            rows.append((1, 0, 0))
            continue
        total = acc + frac
        rows.append((total >> 16, min((acc * gain) >> 22, 1023), acc))
        acc = total & 0xFFFF
    return rows


def read_cases():
    with (CASES / "frac_cases.csv").open() as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="session")
def testbench():
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / "tb_frac.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result, log = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_frac", "-o", str(target),
                       *sources, str(CASES / "tb_frac.sv")])
    assert result.returncode == 0, log
    assert "warning" not in log.lower(), log
    return target


def test_reference_model_has_known_answers():
    rows = dsm_reference(24248, 34839, 4)
    assert rows[0] == (0, 0, 0)
    assert rows[1] == (0, (24248 * 34839) >> 22, 24248)
    assert rows[2] == (1, (48496 * 34839) >> 22, 48496)
    assert rows[3][2] == (3 * 24248) & 0xFFFF
    assert dsm_reference(0, 33684, 3, integer_mode=True) == [(1, 0, 0)] * 3
    assert dsm_reference(65535, 65535, 3)[2] == (1, 1023, 65534)


@pytest.mark.parametrize("case", read_cases(), ids=lambda case: case["name"])
def test_frac_path(testbench, case):
    frac, cycles, integer_case = int(case["frac"]), int(case["cycles"]), int(case["integer"])
    result, log = run([tool("vvp"), "-n", str(testbench), f"+frac={frac}", f"+gain={case['gain']}",
                       f"+integer={integer_case}", f"+cycles={cycles}"])
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert result.returncode == 0, log
    assert figures.get("failures") == 0, log
    assert figures.get("unknown_outputs") == 0, log
    assert figures["edge_spread_lsb"] <= 1.0
    assert figures["random_edges"] == 20000
    expected = 1.0 if integer_case else frac / 65536
    assert abs(figures["mean_modulus"] - expected) <= 1.0 / cycles
    if not integer_case:
        assert figures["misaligned_spread_lsb"] > 2.0


def test_gain_word_rebuilds_channel():
    make = tool("make")
    args = ROOT / "build" / "cosim" / "frac_18p6.args"
    for gain in ("30000", ""):
        result, log = run([make, "-f", "mk/rtl.mk", f"G={gain}", "build/cosim/frac_18p6.vvp"])
        assert result.returncode == 0, log
        words = dict(re.findall(r"\.(\w+)=(\d+)", args.read_text()))
        assert words["FRAC"] == "39322"
        assert words["GAIN"] == (gain or "34409")


def test_synthesis():
    tool("yosys")
    result, log = run([tool("make"), "-f", "mk/rtl.mk", "rtl-synth-check"],
                      env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, log
    stat = (BUILD / "synth_stat.txt").read_text()
    assert re.search(r"\$_DFF_PN0_", stat), stat


def decode(data, vdd, times):
    """Bus values at the given times, from the analog output nodes."""
    columns = {name: np.interp(times, data["time"], data[f"v({name})"]) for name in OUTPUTS}
    for name, values in columns.items():
        middle = (values > 0.1 * vdd) & (values < 0.9 * vdd)
        assert not middle.any(), f"{name} between levels at {times[middle]}"
    bits = {name: (values > vdd / 2).astype(int) for name, values in columns.items()}
    s = 2 * bits["s1"] + bits["s0"]
    code = sum(bits[f"code{bit}"] << bit for bit in range(10))
    return s, code


def rising(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def check_cosim(data, vdd=1.8):
    """The analog s and code nodes against the reference model, edge by edge."""
    time = data["time"]
    clock = rising(time, data["v(clk_ref)"], vdd / 2)
    release = rising(time, data["v(rst_n)"], vdd / 2)
    assert len(release) <= 1
    assert len(clock) >= 12

    # two synchroniser edges after the release, then the first active edge
    active = clock[clock > (release[0] if len(release) else 0.0)][2:]
    idle = clock[clock < active[0]]
    s, code = decode(data, vdd, np.concatenate([idle + 5e-9, [active[0] + 0.5e-9]]))
    assert not s.any() and not code.any()

    sample = active + 5e-9
    sample = sample[sample < time[-1]]
    expected = dsm_reference(24248, 34839, len(sample))
    s, code = decode(data, vdd, sample)
    assert list(s) == [row[0] for row in expected]
    assert list(code) == [row[1] for row in expected]

    # every output moves 1 to 2 ns after its reference edge
    for name in OUTPUTS:
        for moment in crossings(time, data[f"v({name})"], vdd / 2):
            delay = moment - clock[clock < moment].max()
            assert 1e-9 <= delay <= 2e-9, f"{name} moves {delay * 1e9:.3f} ns after clk_ref"
    return len(sample), code


def spice_errors(log):
    return re.findall(r"(?im)^.*(?:error|cannot open|unable to open|warning: output scheduled|already run).*$", log)


def test_cosim_smoke():
    tool("ngspice")
    data_path = SMOKE / "cosim_smoke.data"
    data_path.unlink(missing_ok=True)
    result, log = run([tool("make"), "-f", "mk/rtl.mk", "cosim-smoke"])
    spice_log = (SMOKE / "cosim_smoke.log").read_text() if (SMOKE / "cosim_smoke.log").exists() else ""
    assert result.returncode == 0, log + spice_log
    assert not spice_errors(spice_log), spice_log
    cycles, code = check_cosim(read_wrdata(data_path))
    assert cycles >= 40
    assert len(set(code)) > 20


def test_cosim_reset_tied_high():
    """A deck whose reset is high from time zero still starts from a known state."""
    ngspice = tool("ngspice")
    result, log = run([tool("make"), "-f", "mk/rtl.mk", "build/cosim/frac_18p37.vvp"])
    assert result.returncode == 0, log
    folder = ROOT / "build" / "cosim" / "smoke_tied"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT))
    deck, count = re.subn(r"(?m)^vreset .*$", "vreset reset_source 0 {vdd}", deck)
    assert count == 1
    deck = re.sub(r"(?m)^tran .*$", "tran 10p 150n 0 10p", deck)
    (folder / "cosim_tied.sp").write_text(deck)
    (folder / "cosim_smoke.data").unlink(missing_ok=True)
    result = subprocess.run([ngspice, "-b", "cosim_tied.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not spice_errors(log), log
    cycles, _ = check_cosim(read_wrdata(folder / "cosim_smoke.data"))
    assert cycles >= 10
