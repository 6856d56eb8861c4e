import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import loop_bench
from gincolt.loop import build_logic, fraction_word, gain_word, reference_source
from gincolt.measure import MeasurementError

PERIOD = 10e-9


def edges(count=11, start=70e-9):
    return start + PERIOD * np.arange(count)


def test_displacement_is_the_difference_of_fb_edges():
    reference = edges()
    response = 50e-12 * (1 - np.exp(-np.arange(11) / 20.0))
    steady = reference - 40e-12 + 3e-12 * np.arange(11)
    stepped = steady + response
    displacement = loop_bench.fb_displacement(reference, stepped, steady, PERIOD)
    assert displacement == pytest.approx(response, abs=1e-18)
    swapped = loop_bench.fb_displacement(reference, steady, stepped, PERIOD)
    assert swapped == pytest.approx(-response, abs=1e-18)


def test_a_common_frequency_error_cancels():
    reference = edges()
    drift = 8.5e-12 * np.arange(11)
    steady = reference + drift
    stepped = reference + drift + 19e-12
    displacement = loop_bench.fb_displacement(reference, stepped, steady, PERIOD)
    assert displacement == pytest.approx(np.full(11, 19e-12), abs=1e-18)


def test_displacement_picks_the_nearest_fb_edge_of_many():
    reference = edges()
    steady = np.concatenate([reference - 40e-12, reference + 4e-9])
    stepped = np.concatenate([reference - 30e-12, reference - 6e-9])
    displacement = loop_bench.fb_displacement(reference, np.sort(stepped), np.sort(steady), PERIOD)
    assert displacement == pytest.approx(np.full(11, 10e-12), abs=1e-18)


def test_displacement_fails_a_missing_or_garbled_fb():
    reference = edges()
    with pytest.raises(MeasurementError):
        loop_bench.fb_displacement(reference, np.array([]), reference, PERIOD)
    with pytest.raises(MeasurementError):
        loop_bench.fb_displacement(reference, reference[:3], reference, PERIOD)
    garbled = reference.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        loop_bench.fb_displacement(reference, garbled, reference, PERIOD)


def test_correction_keeps_its_sign():
    followed = np.linspace(0, 19e-12, 11)
    assert loop_bench.correction_pct(followed, 50e-12) == pytest.approx(38.0)
    assert loop_bench.correction_pct(-followed, 50e-12) == pytest.approx(-38.0)
    assert loop_bench.correction_pct(-followed, -50e-12) == pytest.approx(38.0)
    # the last edge counts, not the largest
    overshoot = np.array([0.0, 30e-12, 60e-12, 45e-12])
    assert loop_bench.correction_pct(overshoot, 50e-12) == pytest.approx(90.0)


def test_correction_fails_garbled_input():
    with pytest.raises(MeasurementError):
        loop_bench.correction_pct(np.array([]), 50e-12)
    with pytest.raises(MeasurementError):
        loop_bench.correction_pct(np.array([0.0, np.nan]), 50e-12)
    with pytest.raises(MeasurementError):
        loop_bench.correction_pct(np.array([0.0, 1e-12]), 0.0)


def test_agreement_reads_the_worst_edge_in_either_order():
    model = np.linspace(0, 20e-12, 11)
    early = model.copy()
    early[2] += 3e-12
    early[9] += 1e-12
    late = model.copy()
    late[2] += 1e-12
    late[9] += 3e-12
    assert loop_bench.agreement_pct(early, model) == pytest.approx(15.0)
    assert loop_bench.agreement_pct(late, model) == pytest.approx(15.0)
    assert loop_bench.agreement_pct(model, model) == 0.0
    # a transistor response of half the model's is 50% off, not 100%
    assert loop_bench.agreement_pct(0.5 * model, model) == pytest.approx(50.0)


def test_agreement_fails_garbled_input():
    model = np.linspace(0, 20e-12, 11)
    with pytest.raises(MeasurementError):
        loop_bench.agreement_pct(model[:5], model)
    with pytest.raises(MeasurementError):
        loop_bench.agreement_pct(model, np.zeros(11))
    garbled = model.copy()
    garbled[3] = np.inf
    with pytest.raises(MeasurementError):
        loop_bench.agreement_pct(garbled, model)


def test_staircase_lsb_reads_the_used_codes():
    codes = loop_bench.STAIRCASE_CODES
    bowed = 1.1e-12 * codes + 2e-12 * np.maximum(codes - 600, 0) / 100
    # 544 ps at 1.1 ps a code uses codes up to 494, so the bend above 600 is left out
    assert loop_bench.staircase_lsb(codes, bowed, 544e-12) == pytest.approx(1.1e-12, rel=1e-9)
    assert loop_bench.staircase_lsb(codes, 0.65e-12 * codes, 544e-12) == pytest.approx(0.65e-12)
    with pytest.raises(MeasurementError):
        loop_bench.staircase_lsb(codes, 0.5e-12 * codes, 544e-12)
    with pytest.raises(MeasurementError):
        loop_bench.staircase_lsb(codes, -1e-12 * codes, 544e-12)
    with pytest.raises(MeasurementError):
        loop_bench.staircase_lsb(codes[::-1], 1e-12 * codes, 544e-12)


def test_gain_and_fraction_words():
    assert fraction_word(18.37) == 24248
    assert gain_word(18.37, 1.1076e-12) == 31455
    assert gain_word(18.37, 1.0e-12) == 34839
    with pytest.raises(ValueError):
        gain_word(18.37, 0.0)
    with pytest.raises(ValueError):
        gain_word(18.37, 0.1e-12)


def test_reference_step_moves_every_later_edge():
    line = reference_source(20e-9, PERIOD, 100e-9, 1.8, step_edge=3, step=50e-12)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == 1.8)] - 300e-12
    expected = 20e-9 + PERIOD * np.arange(rises.size) + np.where(np.arange(rises.size) >= 3, 50e-12, 0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) >= 0)


def test_logic_builds_with_its_gain_word(tmp_path):
    target = build_logic(loop_bench.ROOT, tmp_path, 18.37, 31000)
    assert target.exists() and target.name == target.name.lower()
    assert "31000" in target.name


def test_band_from_params_picks_the_band_nearest_mid_window():
    curves = [SimpleNamespace(vctrl=[0.4, 1.3], frequency=[1.70e9 + 37.5e6 * (7 - band),
                                                            1.76e9 + 37.5e6 * (7 - band)])
              for band in range(8)]
    band, vctrl = loop_bench.band_from_params(SimpleNamespace(bands=curves), 1.837e9)
    frequencies = curves[band].frequency
    assert vctrl == pytest.approx(0.4 + 0.9 * (1.837e9 - frequencies[0]) / (frequencies[1] - frequencies[0]))
    assert abs(vctrl - 0.85) < 0.9 * 37.5 / 60
    with pytest.raises(loop_bench.spice.SimulationError):
        loop_bench.band_from_params(SimpleNamespace(bands=curves), 3e9)


def test_preset_guess_aims_above_the_target_by_the_trap_error():
    curves = [SimpleNamespace(vctrl=[0.4, 1.3], frequency=[1.70e9 + 37.5e6 * (7 - band),
                                                            1.76e9 + 37.5e6 * (7 - band)])
              for band in range(8)]
    params = SimpleNamespace(bands=curves)
    band, plain = loop_bench.band_from_params(params, 1.837e9)
    guessed, guess = loop_bench.preset_guess(params, 1.837e9, step=10e-12)
    # trap at 10 ps reads a 1.837 GHz tank about 2.0 MHz low, 30 mV on this 66.7 MHz/V line
    assert guessed == band
    assert guess - plain == pytest.approx(0.9 * 2.04e6 / 60e6, rel=0.02)
    assert loop_bench.preset_guess(params, 1.837e9, step=1e-15)[1] == pytest.approx(plain, abs=1e-6)


def test_model_displacement_follows_the_step_with_its_sign():
    from model.params import nominal
    params = nominal()
    late = loop_bench.model_displacement(params, 18.37, gain_word(18.37, 1.0e-12), None, 10, 50e-12, 1)
    early = loop_bench.model_displacement(params, 18.37, gain_word(18.37, 1.0e-12), None, 10, -50e-12, 1)
    assert late.size == 11
    assert late[0] == pytest.approx(0.0, abs=0.2e-12)
    assert 10.0 < loop_bench.correction_pct(late, 50e-12) < 80.0
    assert early == pytest.approx(-late, abs=0.5e-12)


def test_tail_code_is_the_highest_below_the_detector():
    params = SimpleNamespace(amplitude=[0.30, 0.45, 0.60, 0.75], amp_high_threshold=0.53)
    assert loop_bench.tail_code(params) == 1
    params.amp_high_threshold = 0.80
    assert loop_bench.tail_code(params) == 3
    params.amp_high_threshold = 0.20
    assert loop_bench.tail_code(params) == 0
    params.amplitude = [0.30, np.nan, 0.60, 0.75]
    with pytest.raises(MeasurementError):
        loop_bench.tail_code(params)


def test_phase_divider_keeps_the_residue_of_the_moduli(tmp_path):
    # s = 0, 0, 1, 3: each ref edge adds the modulus that the edge before it chose, less N
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ns/1ps
module bench;
    logic clk_ref = 0, s1 = 0, s0 = 0;
    logic [19:0] bus;
    divider_phase #(.FRAC(24248)) divider (.clk_ref, .s1, .s0, .bus);
    initial begin
        repeat (6) begin
            #5 clk_ref = 1;
            #4 $display("%0d", bus);
            #1 clk_ref = 0;
        end
    end
    initial begin
        #21 {s1, s0} = 2'd1;
        #10 {s1, s0} = 2'd3;
    end
endmodule
""")
    target = tmp_path / "bench.vvp"
    source = loop_bench.ROOT / "benches" / "behavioural" / "divider_phase.sv"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(target), str(source), str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, check=True).stdout.split()
    values = [int(line) - (1 << 19) for line in lines]
    steps = [-24248, -24248, -24248, 65536 - 24248, 3 * 65536 - 24248]
    assert values == list(np.cumsum(steps)) + [sum(steps) + 3 * 65536 - 24248]


def typical_models():
    # the output stage's transistors need the kit's typical models
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.exists():
        raise FileNotFoundError(library)
    return f".lib {library} tt"


def test_phase_vco_runs_at_its_tuning_line(tmp_path):
    # 10 mV above v0 at 58 MHz/V: theta gains 580.5 kHz of cycles, each divider period
    # is 3.16 ps short of 10 ns
    from gincolt.loop import PHASE_BUS_BITS, phase_edges
    f_n = (18 + 24248 / 65536) * 1e8
    lines = phase_edges(1.8, 24248, 1e8, dict(pvco_f0=f_n, pvco_v0=0.73, pvco_kv=58e6, pvco_k2=0.0))
    deck = ["phase-domain vco and divider", typical_models(), "vdd vdd 0 1.8", "vctrl vctrl 0 0.74"]
    deck += [f"v{bit} {bit} 0 {1.8 if bit == 'r19' else 0}" for bit in PHASE_BUS_BITS]
    deck += lines
    deck += loop_bench.spice.transient_control(5e-12, 60e-9, "edges.txt", ["v(theta)", "v(div_out)"])
    loop_bench.spice.run("\n".join(deck) + "\n", "phase", tmp_path)
    wave = loop_bench.spice.read_wrdata(tmp_path / "edges.txt")
    t, theta = wave["time"], wave["v(theta)"]
    assert theta[-1] / t[-1] == pytest.approx(580e3, rel=0.01)
    edges = loop_bench.measure.crossings(t, wave["v(div_out)"], 0.9, "rise")
    assert np.diff(edges) == pytest.approx(10e-9 * (1 - 580e3 / f_n), abs=0.2e-12)


def test_a_run_that_lost_its_preset_is_refused():
    from gincolt.loop import check_preset
    t = np.linspace(0, 100e-9, 1001)
    kept = {"time": t, "v(vctrl)": 0.75 + 2e-3 * t / 100e-9}
    assert check_preset(kept, 0.75, 20e-9, "kept") == pytest.approx(0.7504)
    lost = {"time": t, "v(vctrl)": np.full_like(t, 0.255)}
    with pytest.raises(loop_bench.spice.SimulationError):
        check_preset(lost, 0.75, 20e-9, "lost")
    # 12 mV off either way is refused, 8 mV is kept
    for offset, refused in ((12e-3, True), (-12e-3, True), (8e-3, False)):
        wave = {"time": t, "v(vctrl)": np.full_like(t, 0.75 + offset)}
        if refused:
            with pytest.raises(loop_bench.spice.SimulationError):
                check_preset(wave, 0.75, 20e-9, "offset")
        else:
            check_preset(wave, 0.75, 20e-9, "offset")
    with pytest.raises(loop_bench.spice.SimulationError):
        check_preset({"time": t, "v(vctrl)": np.full_like(t, np.nan)}, 0.75, 20e-9, "garbled")
