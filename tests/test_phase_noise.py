import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gincolt.measure import MeasurementError
from gincolt.spice import SimulationError

import pll_noise

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


# known answer: an ideal tank against Leeson

def ideal_tank(directory):
    path = CASES / "ideal_tank.sp"
    lines = f".include {path}\nxtank tank_p tank_n ideal_tank\n"
    return pll_noise.Oscillator(lines, [], 1.0, directory, start=""), path.read_text()


def element(text, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)$", text, re.M)
    value = match.group(1)
    scale = {"n": 1e-9, "p": 1e-12, "m": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def leeson(offset, f0, amplitude, rp, capacitance, temperature=300.15):
    """L(f) (1/Hz) of Leeson's formula with F = 1 far from the carrier."""
    quality = rp * 2 * math.pi * f0 * capacitance
    power = amplitude ** 2 / (2 * rp)
    return 2 * BOLTZMANN * temperature / power * (f0 / (2 * quality * offset)) ** 2


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ideal_tank_meets_leeson_within_1_db(tmp_path):
    oscillator, text = ideal_tank(tmp_path)
    rp, capacitance = element(text, "rp"), element(text, "ct")
    inductance = element(text, "lp") + element(text, "ln")
    period = 2 * math.pi * math.sqrt(inductance * capacitance)

    phase, sensitivity, free, measured = pll_noise.phase_sensitivity(oscillator, period)
    points, tank_p, tank_n = pll_noise.cycle_points(free, measured)
    white, coupling = pll_noise.tank_noise(oscillator, tank_p, tank_n, 1 / measured)
    at_points = pll_noise.sensitivity_at(points, phase, sensitivity)
    offsets = np.array([1e5, 1e6, 1e7])
    lssb, gain, share = pll_noise.tank_phase_noise(offsets, at_points, white, coupling, 0.0)

    # Rp alone: 4kT/Rp at every point of the cycle
    assert white == pytest.approx(np.full(white.size, 4 * BOLTZMANN * 300.15 / rp), rel=0.02)
    assert gain == 0.0 and share == 0.0
    swing = free["v(tank_p)"] - free["v(tank_n)"]
    amplitude = 0.5 * (swing[-2000:].max() - swing[-2000:].min())
    assert amplitude == pytest.approx(4 / math.pi * 1e-3 * rp, rel=0.05)
    expected = leeson(offsets, 1 / measured, amplitude, rp, capacitance)
    error_db = 10 * np.log10(lssb / expected)
    print(f"ideal tank against Leeson: {error_db[1]:+.2f} dB")
    assert np.all(np.abs(error_db) < 1.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_tank_deck_fails(tmp_path):
    oscillator = pll_noise.Oscillator(f".include {tmp_path / 'absent.sp'}\nxtank tank_p tank_n ideal_tank\n",
                                      [], 1.0, tmp_path)
    with pytest.raises((SimulationError, MeasurementError)):
        pll_noise.phase_sensitivity(oscillator, 0.5e-9)


# tank term

def test_tail_share_leaves_the_tank_term():
    offsets = np.array([1e6])
    sensitivity = np.array([1.0, 0.5, -1.0, -0.5]) * 1e11
    white = np.full(4, 2e-22)
    quiet, _, _ = pll_noise.tank_phase_noise(offsets, sensitivity, white, np.zeros(4), 1e-22)
    assert quiet[0] == pytest.approx(np.mean(sensitivity ** 2) * 2e-22 / (2 * math.pi * 1e6) ** 2 / 2)

    # a coupling of 1 at every point: the cycle mean of the sensitivity is 0, so nothing leaves
    _, gain, share = pll_noise.tank_phase_noise(offsets, sensitivity, white, np.ones(4), 1e-22)
    assert gain == pytest.approx(0.0, abs=1e-6) and share == pytest.approx(0.0, abs=1e-12)

    # a coupling that follows the sign of the sensitivity: mean 0.75e11 rad/C per amp
    coupling = np.sign(sensitivity)
    lssb, gain, share = pll_noise.tank_phase_noise(offsets, sensitivity, white, coupling, 1e-22)
    assert gain == pytest.approx(0.75e11 / (2 * math.pi))
    assert share == pytest.approx(0.75e11 ** 2 * 1e-22 / (np.mean(sensitivity ** 2) * 2e-22))
    assert lssb[0] == pytest.approx(quiet[0] * (1 - share))


def test_tail_share_larger_than_the_tank_fails():
    with pytest.raises(MeasurementError):
        pll_noise.tank_phase_noise([1e6], np.full(4, 1e11), np.full(4, 1e-22), np.ones(4), 2e-22)
    with pytest.raises(MeasurementError):
        pll_noise.tank_phase_noise([1e6], np.full(4, 1e11), np.full(4, 1e-22), np.ones(3), 1e-22)


def test_white_floor_is_read_at_the_carrier():
    frequency = np.array([1e9, 1.5e9, 2e9, 2.5e9])
    density = np.array([4e-22, 3e-22, 2e-22, 1e-22])
    assert pll_noise.carrier_density(frequency, density, 2e9) == pytest.approx(2e-22)
    # the minimum would be 1e-22; between points the line is log-log
    assert pll_noise.carrier_density(frequency, density, math.sqrt(1.5e9 * 2e9)) == pytest.approx(math.sqrt(6e-44))
    with pytest.raises(MeasurementError):
        pll_noise.carrier_density(frequency, density, 3e9)
    with pytest.raises(MeasurementError):
        pll_noise.carrier_density(frequency[::-1], density, 2e9)
    with pytest.raises(MeasurementError):
        pll_noise.carrier_density(frequency, np.array([4e-22, 0, 2e-22, 1e-22]), 2e9)


def test_sensitivity_wraps_over_the_cycle():
    phase = np.array([0.1, 0.35, 0.6, 0.85])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert pll_noise.sensitivity_at([0.35, 0.975, 0.0], phase, values) == pytest.approx([2.0, 2.5, 2.2])
    with pytest.raises(MeasurementError):
        pll_noise.sensitivity_at([0.5], phase[::-1], values)


# fm

def test_fm_phase_noise_of_a_known_frequency_noise():
    # 1 Hz^2/Hz at 1 MHz is 0.5e-12, -123 dBc/Hz
    lssb = pll_noise.fm_phase_noise(np.array([1e6, 1e7]), np.array([1.0, 1.0]))
    assert lssb == pytest.approx([0.5e-12, 0.5e-14])
    with pytest.raises(MeasurementError):
        pll_noise.fm_phase_noise(np.array([1e6]), np.array([-1.0]))


def test_fm_gains_solve_shared_taps():
    gains = np.array([-3e6, -10e6, 1.5e6])
    # the second group shares its tap with the third, as tap_mid and tap_park do in bands 0 to 3
    shifts = np.array([[0.06, 0.03, 0.01], [0.016, 0.054, 0.04], [0.016, 0.04, 0.058]])
    tail_shifts = np.array([0.0, -0.0005, 0.0004])
    tail_gain = 1.1e9
    solved, tail = pll_noise.fm_gains(shifts, shifts @ gains, tail_shifts, tail_shifts @ gains + tail_gain * 1e-4, 1e-4)
    assert solved == pytest.approx(gains)
    assert tail == pytest.approx(tail_gain)
    # the groups in the other order give the same gains
    order = [2, 0, 1]
    swapped, _ = pll_noise.fm_gains(shifts[np.ix_(order, order)], (shifts @ gains)[order], tail_shifts[order],
                                    tail_shifts @ gains + tail_gain * 1e-4, 1e-4)
    assert swapped == pytest.approx(gains[order])


def test_fm_gains_refuse_runs_that_do_not_move_the_groups_apart():
    shifts = np.array([[0.03, 0.03], [0.0301, 0.0299]])
    with pytest.raises(MeasurementError):
        pll_noise.fm_gains(shifts, [1e4, 2e4], [0, 0], 1e3, 1e-4)
    with pytest.raises(MeasurementError):
        pll_noise.fm_gains(np.eye(2) * 0.03, [1e4, np.nan], [0, 0], 1e3, 1e-4)
    with pytest.raises(MeasurementError):
        pll_noise.fm_gains(np.eye(2) * 0.03, [1e4, 2e4], [0, 0], 1e3, 0.0)


# raw files and device summaries

RAW = """Title: * summary
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xa.m1\tvoltage-density
\t3\tonoise.m.xa.m1.1overf\tvoltage-density
\t4\tonoise.m.xa.m1.id\tvoltage-density
\t5\tonoise.m.xb.m2\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-9
\t4.0e-9
\t3.0e-9
\t2.0e-9
\t3.0e-9
 1\t1.0e6
\t2.0e-9
\t1.0e-9
\t0.5e-9
\t0.5e-9
\t1.0e-9
"""


def test_raw_summary_gives_each_device(tmp_path):
    path = tmp_path / "summary.raw"
    path.write_text(RAW)
    vectors = pll_noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    shares, flicker = pll_noise.device_spectra(vectors)
    # m1 has components, so it is a device; m2 has none and is not told apart from a component
    assert set(shares) == {"m.xa.m1"}
    assert shares["m.xa.m1"] == pytest.approx([16e-18, 1e-18])
    assert flicker["m.xa.m1"] == pytest.approx([9e-18, 0.25e-18])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "summary.raw"
    path.write_text(RAW.replace("\t4.0e-9", "\tnan"))
    with pytest.raises(SimulationError):
        pll_noise.read_raw(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(SimulationError):
        pll_noise.read_raw(path)
    with pytest.raises(SimulationError):
        pll_noise.read_raw(tmp_path / "absent.raw")


# pump and tail

def test_pump_split_of_known_densities():
    split = pll_noise.pump_split([1e-27, 1e-27], [0.0, 0.0], [5e-22, 2e-22], [4e-22, 1e-22])
    assert split["always_on"] == pytest.approx([1e-27, 1e-27])
    assert split["pulsed_flicker"] == pytest.approx([4e-22, 1e-22])
    assert split["pulsed_white"] == pytest.approx([1e-22 - 1e-27, 1e-22 - 1e-27])
    assert split["closed"] == pytest.approx([5e-22, 2e-22])
    # open and closed swapped: the closed switches add nothing
    swapped = pll_noise.pump_split([5e-22, 2e-22], [4e-22, 1e-22], [1e-27, 1e-27], [0.0, 0.0])
    assert swapped["pulsed_white"] == pytest.approx([0.0, 0.0]) and swapped["pulsed_flicker"] == pytest.approx([0.0, 0.0])


def test_pump_split_refuses_garbled_densities():
    with pytest.raises(MeasurementError):
        pll_noise.pump_split([1e-27], [2e-27], [5e-22], [4e-22])
    with pytest.raises(MeasurementError):
        pll_noise.pump_split([1e-27, 1e-27], [0.0], [5e-22, 2e-22], [4e-22, 1e-22])


def test_tail_share_keeps_the_tail_devices():
    shares = {"m.xvco.xcore.xm0.msky130_fd_pr__nfet_01v8": np.array([3e-16]),
              "m.xbias.xmn1.msky130_fd_pr__nfet_01v8": np.array([2e-16]),
              "m.xvco.xcore.xm3.msky130_fd_pr__nfet_01v8": np.array([4e-16]),
              "m.xvco.xcore.xm4.msky130_fd_pr__nfet_01v8": np.array([1e-16])}
    # 0.5e-16 of the total comes from resistors the summary does not list, and stays with the tail
    assert pll_noise.tail_share(np.array([10.5e-16]), shares) == pytest.approx([5.5e-16])
    with pytest.raises(MeasurementError):
        pll_noise.tail_share(np.array([4e-16]), shares)
    with pytest.raises(MeasurementError):
        pll_noise.tail_share(np.array([10e-16]), {"m.xvco.xcore.xm3.msky130_fd_pr__nfet_01v8": np.array([4e-16])})


# switching point sweeps

def test_single_crossing_reads_a_falling_output_and_its_bracket():
    held = np.linspace(0.4, 1.4, 11)
    output = 1.8 - 2 * (held - 0.4)
    trip, below, above = pll_noise.single_crossing(held, output, 0.9, "inverter")
    assert trip == pytest.approx(0.85)
    assert (below, above) == pytest.approx((0.8, 0.9))
    trip, below, above = pll_noise.single_crossing(held, 1.8 - output, 0.9, "buffer")
    assert trip == pytest.approx(0.85)
    assert (below, above) == pytest.approx((0.8, 0.9))


def test_single_crossing_brackets_a_crossing_between_points():
    held = np.linspace(0.0, 1.0, 11)
    trip, below, above = pll_noise.single_crossing(held, 2 * held, 0.9, "ramp")
    assert trip == pytest.approx(0.45)
    assert (below, above) == pytest.approx((0.4, 0.5))


def test_single_crossing_refuses_no_crossing_or_two():
    held = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        pll_noise.single_crossing(held, 0.2 * held, 0.9, "flat")
    with pytest.raises(MeasurementError):
        pll_noise.single_crossing(held, 1.8 * np.sin(np.pi * held), 0.9, "pulse")
