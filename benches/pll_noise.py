import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gincolt import measure
from gincolt.measure import MeasurementError, crossings
from gincolt.spice import BENCH_INVERTER, SimulationError, read_measures, read_wrdata, run

import pll_measure
from pll_blocks import PERIOD, ROOT, VCO_STEP, bias_lines, bits, control, diode, instance, vco_lines

# offsets of every density the model gets, 1 kHz to 300 MHz
GRID = 10.0 ** np.arange(3.0, 8.51, 0.25)
NOISE_TOP = 1e10

# kicks of 10 fC, four steps wide, each one 6 periods and a 32nd of a period after the last
KICKS = 32
KICK_CHARGE = 10e-15
KICK_WIDTH = 4
KICK_SPACING = 6 + 1 / KICKS
KICK_START = 20e-9
KICK_SETTLE = 3
STEPS_PER_PERIOD = 100
CYCLE_POINTS = 16


def noise_sweep(source, points_per_decade=8):
    return f"noise v(probe) {source} dec {points_per_decade} {GRID[0]:g} {NOISE_TOP:g}"


def read_noise(directory, name):
    """Frequency and one-sided density (unit^2/Hz) that wrdata left for onoise_spectrum."""
    data = np.loadtxt(directory / name, skiprows=1, ndmin=2)
    if data.shape[0] < 4 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name}: no noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def on_grid(frequency, density):
    return np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(np.maximum(density, 1e-60))))


def probe_lines(source):
    """v(probe) follows the current through source; the H source adds no noise."""
    return f"hprobe probe 0 {source} 1\nrprobe probe 0 1g noisy=0\n"


# raw files

def read_raw(path):
    """Vectors of an ascii raw file that ngspice's write left, by name."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: no raw file ({error})") from error
    header = {}
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            header[key] = value.strip()
        if line.strip() == "Variables:":
            break
    else:
        raise SimulationError(f"{path}: no variable list")
    try:
        variables, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[index + 1 + k].split()[1] for k in range(variables)]
        values = lines.index("Values:", index + 1 + variables)
        data = np.array(" ".join(lines[values + 1:]).split(), dtype=float).reshape(points, variables + 1)
    except (KeyError, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: unreadable raw file ({error})") from error
    if points < 1 or not np.all(np.isfinite(data)) or np.any(data[:, 0] != np.arange(points)):
        raise SimulationError(f"{path}: the points are not numbered or not finite")
    return dict(zip(names, data[:, 1:].T))


def device_spectra(vectors):
    """Each device's output noise (unit^2/Hz) and its flicker part, from a noise run with a
    summary of every generator; resistors of the kit are not listed and stay in the total only."""
    names = {name for name in vectors if name.startswith("onoise.")}
    # sorted, so that the sums over devices add in the same order in every run
    devices = sorted(names & {name.rsplit(".", 1)[0] for name in names})
    if not devices or "onoise_spectrum" not in vectors:
        raise MeasurementError("the noise run left no device summary")
    return ({name.removeprefix("onoise."): vectors[name] ** 2 for name in devices},
            {name.removeprefix("onoise."): vectors.get(name + ".1overf", 0 * vectors[name]) ** 2 for name in devices})


def summary_noise(directory, name, lines, setup, output, source, sweep):
    """One noise run with a summary of every generator: frequency, total (unit^2/Hz), and
    each device's share and flicker part."""
    body = list(setup) + ["op", f"noise {output} {source} {sweep} 1", "setplot previous",
                          "set filetype=ascii", f"write {name}.raw"]
    run(lines + control(body), name, directory)
    vectors = read_raw(directory / f"{name}.raw")
    if "frequency" not in vectors or vectors["frequency"].size < 4:
        raise MeasurementError(f"{name}: no noise spectrum")
    shares, flicker = device_spectra(vectors)
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2, shares, flicker


# oscillator

@dataclass
class Oscillator:
    """A deck for the phase-noise runs: the circuit with its includes, the control lines
    that set its state before every analysis, the tank's common level, the node whose
    current couples in the tail's noise, if any, and the lines that start a transient
    (a kick of 0.1 V a side unless given)."""

    lines: str
    setup: list
    level: float
    directory: Path
    tail: str = None
    start: str = None

    @property
    def start_lines(self):
        if self.start is not None:
            return self.start
        return f".ic v(tank_p)={self.level + 0.1} v(tank_n)={self.level - 0.1}\n"


def vco_oscillator(corner, band, vctrl, code):
    setup = [f"alter vband{2 - k} dc = {corner.vdd * bit}" for k, bit in enumerate(bits(band, 3))]
    setup.append(f"alter vvctrl dc = {vctrl}")
    lines = f"{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}\n{vco_lines(corner, code)}"
    return Oscillator(lines, setup, corner.vdd, corner.directory, tail=TAIL_NODE)


def isf_deck(oscillator, period, kicked, spacing):
    """A run of the oscillator with KICKS charge kicks, each spacing * KICK_SPACING after the last,
    or the same run without them. Both take their step from period, so that they share it."""
    step = period / STEPS_PER_PERIOD
    width = KICK_WIDTH * step
    stop = KICK_START + (KICKS + 1) * KICK_SPACING * spacing
    points = ["0 0"]
    times = KICK_START + KICK_SPACING * spacing * np.arange(KICKS)
    # each kick is a triangle, so its peak is twice the mean current
    peak = 2 * KICK_CHARGE / width if kicked else 0.0
    for time in times:
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    deck = f"""* oscillator phase sensitivity {'with' if kicked else 'without'} kicks
{oscillator.lines}.options method=trap
* charge into tank_p and out of tank_n
ikick tank_n tank_p pwl({' '.join(points)})
{oscillator.start_lines}"""
    name = "isf_kicked" if kicked else "isf_free"
    body = list(oscillator.setup) + [f"tran {step:.6g} {stop:.6g} {KICK_START - 4 * period:.6g} {step:.6g}",
                                     f"wrdata {name}.txt v(tank_p) v(tank_n)"]
    return deck + control(body), name, times


def phase_sensitivity(oscillator, period):
    """Phase step a coulomb at points over the cycle, the free run's waveform and its period.

    The kicks are spaced by the free run's own period, so that they walk evenly over the
    cycle even where the oscillator runs off the period asked for."""
    # the free run goes on 2% longer, to cover the kicks wherever the period lands
    deck, name, _ = isf_deck(oscillator, period, False, 1.02 * period)
    run(deck, name, oscillator.directory)
    free = read_wrdata(oscillator.directory / f"{name}.txt")
    reference = crossings(free["time"], free["v(tank_p)"] - free["v(tank_n)"], 0.0, "rise")
    if reference.size < KICKS:
        raise MeasurementError("the free run has too few cycles")
    measured = float(np.mean(np.diff(reference)))

    deck, name, times = isf_deck(oscillator, period, True, measured)
    run(deck, name, oscillator.directory)
    wave = read_wrdata(oscillator.directory / f"{name}.txt")
    kicked = crossings(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0, "rise")
    # the kick's centre, as a share of the cycle after the free run's rising crossing
    centres = times + KICK_WIDTH * period / STEPS_PER_PERIOD / 2
    previous = np.array([reference[reference <= centre][-1] for centre in centres])
    phase = ((centres - previous) / measured) % 1.0
    steps = pll_measure.phase_steps(kicked, reference, times, measured, KICK_SETTLE * measured)
    order = np.argsort(phase)
    return phase[order], steps[order] / KICK_CHARGE, free, measured


def cycle_points(free, period):
    """Tank voltages at CYCLE_POINTS phases of the last whole cycle of the free run."""
    t = free["time"]
    rises = crossings(t, free["v(tank_p)"] - free["v(tank_n)"], 0.0, "rise")
    if rises.size < 3:
        raise MeasurementError("the free run has too few cycles")
    start = rises[-2]
    phases = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    times = start + phases * period
    return phases, np.interp(times, t, free["v(tank_p)"]), np.interp(times, t, free["v(tank_n)"])


def tank_noise(oscillator, tank_p, tank_n, carrier):
    """Differential noise current into the tank at the carrier's offset (A^2/Hz) with its nodes
    held at each point of the cycle, and the complex coupling of a current into the tail node
    to that differential current at the carrier (zero without a tail node)."""
    source = oscillator.tail or "noise_input"
    body = list(oscillator.setup)
    for index, (vp, vn) in enumerate(zip(tank_p, tank_n)):
        body += [f"alter vhold_p dc = {vp:.6f}", f"alter vhold_n dc = {vn:.6f}", "op",
                 f"noise v(probe) iinject lin 5 {carrier / 2:.6g} {1.5 * carrier:.6g}", "setplot previous",
                 f"wrdata tank_noise{index}.txt onoise_spectrum", "destroy all",
                 f"ac lin 1 {carrier:.6g} {carrier:.6g}", f"let coupling{index}r = real(v(probe))",
                 f"let coupling{index}i = imag(v(probe))", f"print coupling{index}r coupling{index}i", "destroy all"]
    deck = f"""* tank noise currents over the cycle
{oscillator.lines}vhold_p tank_p 0 {oscillator.level}
vhold_n tank_n 0 {oscillator.level}
iinject 0 {source} dc 0 ac 1
{'' if oscillator.tail else 'rinput noise_input 0 1 noisy=0'}
* half the difference of the currents into the held nodes
hprobe_p probe_half 0 vhold_p 0.5
hprobe_n probe probe_half vhold_n -0.5
rprobe probe 0 1g noisy=0
""" + control(body)
    values = read_measures(run(deck, "tank_noise", oscillator.directory))
    white, coupling = [], []
    for index in range(len(tank_p)):
        if f"coupling{index}r" not in values or f"coupling{index}i" not in values:
            raise SimulationError(f"tank noise: no tail coupling at point {index}")
        frequency, density = read_noise(oscillator.directory, f"tank_noise{index}.txt")
        white.append(carrier_density(frequency, density, carrier))
        coupling.append(complex(values[f"coupling{index}r"], values[f"coupling{index}i"]) if oscillator.tail else 0j)
    return np.array(white), np.array(coupling)


def carrier_density(frequency, density, carrier):
    """Density at the carrier's offset, on a log-log line between the sweep's points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or density.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise sweep must rise in frequency, one density a point")
    if not frequency[0] <= carrier <= frequency[-1]:
        raise MeasurementError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the carrier")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise densities must be positive")
    return float(np.exp(np.interp(np.log(carrier), np.log(frequency), np.log(density))))


def sensitivity_at(points, phase, sensitivity):
    """Sensitivity at phases of the cycle, interpolated periodically between the kicks."""
    phase = np.asarray(phase, dtype=float)
    if phase.size < 4 or np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise MeasurementError("kick phases must rise within one cycle")
    wrapped = np.concatenate([phase - 1, phase, phase + 1])
    return np.interp(points, wrapped, np.concatenate([np.asarray(sensitivity, dtype=float)] * 3))


def tank_phase_noise(offsets, sensitivity, white, coupling, tail_density):
    """L(f) (1/Hz) of the tank's own noise through the impulse sensitivity function, the
    tail's slow sensitivity (Hz/A) that the function gives, and the share taken out for it.

    The tail's noise reaches the tank at every point of the cycle with the coupling given.
    The cycle mean of that coupling weighted by the sensitivity converts the tail's slow
    noise, which the measured frequency per amp of tail current counts instead, so this
    share is taken out of the white term. The tail's noise near the carrier and its
    harmonics stays in it."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    coupling = np.asarray(coupling, dtype=complex)
    if coupling.shape != sensitivity.shape or not tail_density >= 0:
        raise MeasurementError("one tail coupling for each point of the cycle and a non-negative density")
    lssb = pll_measure.oscillator_phase_noise(offsets, sensitivity, white,
                                              np.zeros((sensitivity.size, np.size(offsets))))
    gain = abs(np.mean(sensitivity * coupling))
    total = np.mean(sensitivity ** 2 * np.asarray(white, dtype=float))
    share = gain ** 2 * tail_density / total if total > 0 else 0.0
    if share > 1:
        raise MeasurementError("the tail's slow share exceeds the tank's whole white noise")
    return lssb * (1 - share), float(gain / (2 * np.pi)), float(share)


def fm_phase_noise(offsets, frequency_density):
    """L(f) (1/Hz) of a frequency noise of one-sided density (Hz^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    frequency_density = np.asarray(frequency_density, dtype=float)
    if frequency_density.shape != offsets.shape or np.any(frequency_density < 0) or np.any(offsets <= 0):
        raise MeasurementError("one non-negative frequency density for each positive offset")
    return frequency_density / (2 * offsets ** 2)


# fm sensitivities

TAIL_NODE = "xvco.xcore.tail"
GATE_SHIFT = 0.15e-6
TAIL_SHIFT = 50e-6
# the tank settles in about 10 ns after the start, and a 16 ns window averages the
# slower ripple of the bias and the detector
SENSE_SETTLE, SENSE_WINDOW = 12e-9, 16e-9
MAX_CONDITION = 100
BIAS_NETS = re.compile(r"^xrb(\d+)_([pn])\s+gate\1_\2\s+(\S+)", re.M)
# the devices that set the tail current; the kit's resistors are missing from a noise
# summary and stay in the tail's share, since every resistor near the tail is the bias block's
TAIL_DEVICES = ("m.xbias.", "m.xvco.xcore.xdiode.", "m.xvco.xcore.xpass", "m.xvco.xcore.xoff", "m.xvco.xcore.xm0")


def varactor_gates():
    """Gate nodes of the varactor slices, grouped by the net their bias resistors return to."""
    groups = {}
    for number, side, net in BIAS_NETS.findall((ROOT / "spice" / "vco_core.sp").read_text()):
        groups.setdefault(net, []).append(f"xvco.xcore.gate{number}_{side}")
    if not groups:
        raise SimulationError("spice/vco_core.sp holds no varactor bias resistors")
    return groups


def fm_gains(gate_shifts, gate_steps, tail_shifts, tail_step, tail_current):
    """Hz per volt on each gate of every group, and Hz per amp of tail current.

    gate_shifts[r][g] is the summed change of the gate voltages of group g in run pair r,
    which shifts group r, and gate_steps[r] that pair's frequency change. The tail pair
    moves the tail current by tail_current, the gates by tail_shifts and the frequency
    by tail_step."""
    shifts = np.asarray(gate_shifts, dtype=float)
    steps = np.asarray(gate_steps, dtype=float)
    tail_shifts = np.asarray(tail_shifts, dtype=float)
    if shifts.ndim != 2 or shifts.shape[0] != shifts.shape[1] or steps.shape != (shifts.shape[0],) \
            or tail_shifts.shape != steps.shape:
        raise MeasurementError("one run pair for each group of gates")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(steps)) and np.all(np.isfinite(tail_shifts))
            and np.isfinite(tail_step)) or tail_current == 0:
        raise MeasurementError("shifts and steps must be finite, and the tail must move")
    # groups on joined taps move together, so only a system that cannot be told apart is refused
    if np.linalg.cond(shifts) > MAX_CONDITION:
        raise MeasurementError("the run pairs do not move the groups of gates apart")
    gains = np.linalg.solve(shifts, steps)
    return gains, float((tail_step - tail_shifts @ gains) / tail_current)


def sensitivity_runs(oscillator, groups):
    """Frequency and mean gate voltages of short runs, each group of gates and the tail
    shifted up and down in turn, all in one deck."""
    gates = [gate for group in groups.values() for gate in group]
    sources = "".join(f"ishift{index} 0 {gate} dc 0\n" for index, gate in enumerate(gates))
    sources += f"ishift_tail {oscillator.tail} 0 dc 0\n"
    runs = []
    for net, group in groups.items():
        for sign in (1, -1):
            runs.append((f"{net}_{'up' if sign > 0 else 'down'}",
                         [f"ishift{gates.index(gate)}" for gate in group], sign * GATE_SHIFT))
    runs += [("tail_up", ["ishift_tail"], TAIL_SHIFT), ("tail_down", ["ishift_tail"], -TAIL_SHIFT)]
    step = VCO_STEP
    body = list(oscillator.setup)
    vectors = " ".join(["v(tank_p)", "v(tank_n)"] + [f"v({gate})" for gate in gates])
    for name, sources_on, current in runs:
        body += [f"alter {source} dc = {current}" for source in sources_on]
        body += [f"tran {step:.6g} {SENSE_SETTLE + SENSE_WINDOW:.6g} {SENSE_SETTLE:.6g} {step:.6g}",
                 f"wrdata sense_{name}.txt {vectors}", "destroy all"]
        body += [f"alter {source} dc = 0" for source in sources_on]
    deck = f"""* oscillator frequency against gate and tail shifts
{oscillator.lines}.options method=trap
{sources}{oscillator.start_lines}""" + control(body)
    run(deck, "sense", oscillator.directory)
    results = {}
    for name, _, _ in runs:
        wave = read_wrdata(oscillator.directory / f"sense_{name}.txt")
        frequency = measure.frequency(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
        results[name] = (pll_measure.trap_corrected(frequency, step),
                         {gate: float(np.mean(wave[f"v({gate})"])) for gate in gates})
    return results


def fm_sensitivities(oscillator):
    groups = varactor_gates()
    results = sensitivity_runs(oscillator, groups)

    def pair(name):
        (f_up, v_up), (f_down, v_down) = results[f"{name}_up"], results[f"{name}_down"]
        return f_up - f_down, [sum(v_up[gate] - v_down[gate] for gate in group) for group in groups.values()]

    steps, shifts = zip(*(pair(net) for net in groups))
    tail_step, tail_shifts = pair("tail")
    gains, tail_gain = fm_gains(shifts, steps, tail_shifts, tail_step, 2 * TAIL_SHIFT)
    return dict(zip(groups, gains)), groups, tail_gain


def varactor_fm_noise(oscillator, groups, gains):
    """Frequency noise (Hz^2/Hz on GRID) of every varactor gate together, from one noise run of
    their gain-weighted sum with the tank held at its common level, so that the gates' shared
    taps add in amplitude."""
    terms = " + ".join(f"{gains[net]:.6e}*(" + " + ".join(f"v({gate})" for gate in group) + ")"
                       for net, group in groups.items())
    lines = f"""* varactor gate noise as frequency noise
{oscillator.lines}vhold_p tank_p 0 {oscillator.level}
vhold_n tank_n 0 {oscillator.level}
bfm fm 0 v = {terms}
iinput 0 input dc 0 ac 1
rinput input 0 1 noisy=0
"""
    body = list(oscillator.setup) + ["op", f"noise v(fm) iinput dec 8 {GRID[0]:g} {GRID[-1]:g}", "setplot previous",
                                     "wrdata varactor_fm.txt onoise_spectrum"]
    run(lines + control(body), "varactor_fm", oscillator.directory)
    return on_grid(*read_noise(oscillator.directory, "varactor_fm.txt"))


def tail_current_noise(oscillator):
    """Noise of the current that the tail mirror and its bias deliver (A^2/Hz on GRID), with the
    tank at its common level and the tail node held at its own operating point."""
    lines = f"""* tail current noise
{oscillator.lines}vhold_p tank_p 0 {oscillator.level}
vhold_n tank_n 0 {oscillator.level}
vtail tail_hold 0 dc 0 ac 1
rtail {oscillator.tail} tail_hold 1e12 noisy=0
hprobe probe 0 vtail 1
rprobe probe 0 1g noisy=0
"""
    # the hold takes the tail's own voltage from a first operating point, then closes
    setup = list(oscillator.setup) + ["op", f"let tail_level = v({oscillator.tail})", "alter vtail dc = $&tail_level",
                                      "alter rtail resistance = 1e-3"]
    frequency, total, shares, _ = summary_noise(oscillator.directory, "tail_noise", lines, setup, "v(probe)", "vtail",
                                                f"dec 8 {GRID[0]:g} {NOISE_TOP:g}")
    return frequency, tail_share(total, shares)


def tail_share(total, shares):
    """The part of a held tail node's noise (unit^2/Hz) that the tail devices give: the total
    less every other listed device's share."""
    total = np.asarray(total, dtype=float)
    if not shares or not any(name.startswith(TAIL_DEVICES) for name in shares):
        raise MeasurementError("the noise summary lists no tail device")
    others = sum((np.asarray(value, dtype=float) for name, value in shares.items()
                  if not name.startswith(TAIL_DEVICES)), np.zeros_like(total))
    if others.shape != total.shape or np.any(others > total * (1 + 1e-6)):
        raise MeasurementError("the other devices' shares exceed the total")
    return np.maximum(total - others, 0.0)


def vco_phase_noise(corner, band, vctrl, code, period):
    """L(f) in dBc/Hz on GRID of every part of the oscillator's noise at the band and control
    voltage of a channel, and the working figures."""
    oscillator = vco_oscillator(corner, band, vctrl, code)
    phase, sensitivity, free, measured = phase_sensitivity(oscillator, period)
    points, tank_p, tank_n = cycle_points(free, measured)
    white, coupling = tank_noise(oscillator, tank_p, tank_n, 1 / measured)
    tail_frequency, tail_density = tail_current_noise(oscillator)
    tail_at_carrier = carrier_density(tail_frequency, np.maximum(tail_density, 1e-60), 1 / measured)

    at_points = sensitivity_at(points, phase, sensitivity)
    tank, tail_isf_gain, tail_share = tank_phase_noise(GRID, at_points, white, coupling, tail_at_carrier)

    gains, groups, tail_gain = fm_sensitivities(oscillator)
    varactor = fm_phase_noise(GRID, varactor_fm_noise(oscillator, groups, gains))
    tail = fm_phase_noise(GRID, tail_gain ** 2 * on_grid(tail_frequency, tail_density))
    parts = {"vco_tank": tank, "vco_varactor": varactor, "vco_tail": tail}
    return ({name: 10 * np.log10(np.maximum(value, 1e-300)) for name, value in parts.items()},
            dict(phase=phase, sensitivity=sensitivity, white=white, gains=gains, tail_gain=tail_gain,
                 tail_isf_gain=tail_isf_gain, tail_share=tail_share, tail_density=on_grid(tail_frequency, tail_density)))


# pump and filter

def pump_noise(corner, vctrl):
    """Output current noise of the pump (A^2/Hz on GRID): with both switches open, the part that
    reaches vctrl all the time, and the excess with both conducting, which reaches it only
    during the pulses, split into its white and flicker parts."""
    vdd = corner.vdd
    spectra = {}
    for state, level in (("open", 0.0), ("closed", vdd)):
        lines = f"""* pump output noise, switches {state}
{corner.includes}{bias_lines(vdd)}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_det')}
vup up 0 {level}
vupb upb 0 {vdd - level}
vdn dn 0 {level}
vdnb dnb 0 {vdd - level}
vforce vctrl 0 dc {vctrl} ac 1
{instance('xcp', 'charge_pump', {'en': 'vdd', 'trim1': 'vdd', 'trim0': '0', 'iref': 'ib_cp'})}
{probe_lines('vforce')}"""
        frequency, total, _, flicker = summary_noise(corner.directory, f"pump_noise_{state}", lines, [], "v(probe)",
                                                     "vforce", f"dec 8 {GRID[0]:g} {NOISE_TOP:g}")
        spectra[state] = (on_grid(frequency, total), on_grid(frequency, sum(flicker.values())))
    return pump_split(*spectra["open"], *spectra["closed"])


def pump_split(open_total, open_flicker, closed_total, closed_flicker):
    """The pump's always-on noise, and the white and flicker parts of what the closed switches add."""
    open_total, open_flicker, closed_total, closed_flicker = (
        np.asarray(value, dtype=float) for value in (open_total, open_flicker, closed_total, closed_flicker))
    if not open_total.shape == open_flicker.shape == closed_total.shape == closed_flicker.shape:
        raise MeasurementError("one density of each kind at every offset")
    if np.any(open_flicker > open_total * (1 + 1e-6)) or np.any(closed_flicker > closed_total * (1 + 1e-6)):
        raise MeasurementError("a flicker part exceeds its total")
    pulsed = np.maximum(closed_total - open_total, 0.0)
    pulsed_flicker = np.clip(closed_flicker - open_flicker, 0.0, pulsed)
    return dict(closed=closed_total, always_on=open_total, pulsed_white=pulsed - pulsed_flicker,
                pulsed_flicker=pulsed_flicker)


def filter_noise(corner, vctrl):
    """Short-circuit noise current of the loop filter at vctrl (A^2/Hz on GRID), hold released;
    R1's noise reaches vctrl through C1 as this current does."""
    vdd = corner.vdd
    deck = f"""* loop filter noise current
{corner.includes}{bias_lines(vdd)}{diode('ib_cp')}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_amp')}{diode('ib_det')}
vforce vctrl 0 dc {vctrl} ac 1
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter
{probe_lines('vforce')}""" + control(["op", noise_sweep("vforce"), "setplot previous",
                                     "wrdata filter_noise.txt onoise_spectrum"])
    run(deck, "filter_noise", corner.directory)
    return on_grid(*read_noise(corner.directory, "filter_noise.txt"))


# edges

# the sweep's grid, and a coarse pass over every tenth point of it to find the crossing
SWEEP_POINTS, SWEEP_COARSE = 400, 10


def sweep_output(corner, name, lines, node, output, low, high, step):
    deck = f"""* {name} switching point
{corner.includes}{BENCH_INVERTER}{lines}
vnode {node} 0 {(low + high) / 2}
""" + control([f"dc vnode {low:.9g} {high:.9g} {step:.9g}", f"wrdata {name}.txt v({output})"])
    run(deck, name, corner.directory)
    data = read_wrdata(corner.directory / f"{name}.txt")
    return data["v-sweep"], data[f"v({output})"]


def single_crossing(held, output, level, name):
    """The one crossing of level by output over a sweep of held, and the two sweep points about it."""
    trips = [crossings(held, output, level, edge) for edge in ("rise", "fall")]
    trips = np.sort(np.concatenate(trips))
    if trips.size != 1:
        raise MeasurementError(f"{name}: the output crosses VDD/2 {trips.size} times over the sweep, once expected")
    after = int(np.searchsorted(held, trips[0]))
    return float(trips[0]), float(held[after - 1]), float(held[after])


def switching_point(corner, name, lines, node, output, sweep):
    """Voltage held on node that puts output at VDD/2, by a DC sweep.

    The sweep runs first over every tenth point of its grid and then over the grid between the
    two points about the crossing. At ff_1v89_m40c each point of the DTC's detector takes gmin
    stepping, so the whole grid took 50 s there."""
    low, high = sweep
    step = (high - low) / SWEEP_POINTS
    level = corner.vdd / 2
    # each stop lies half a step past the last point, so that rounding can't drop it
    held, output_level = sweep_output(corner, f"{name}_dc_coarse", lines, node, output, low, high + step / 2,
                                      SWEEP_COARSE * step)
    _, below, above = single_crossing(held, output_level, level, name)
    held, output_level = sweep_output(corner, f"{name}_dc", lines, node, output, below - step,
                                      above + 1.5 * step, step)
    trip, _, _ = single_crossing(held, output_level, level, name)
    return trip


def input_referred_jitter(corner, name, lines, node, output, slew, trip):
    """Jitter of an edge: the noise at node, referred from output, integrated where the edge crosses.

    node is held at trip, which puts output at VDD/2. The noise is integrated from 10 kHz up to
    the inverse of twice the time that the edge takes across 20% of VDD at slew."""
    deck = f"""* {name} edge noise at the switching point
{corner.includes}{BENCH_INVERTER}{lines}
vnode {node} 0 dc {trip:.6f} ac 1
""" + control(["op", f"noise v({output}) vnode dec 8 1e4 1e11", "setplot noise1",
               f"wrdata {name}_noise.txt inoise_spectrum"])
    run(deck, f"{name}_noise", corner.directory)
    frequency, density = read_noise(corner.directory, f"{name}_noise.txt")
    top = slew / (2 * 0.2 * corner.vdd)
    keep = frequency <= top
    if keep.sum() < 4:
        raise MeasurementError(f"{name}: the edge is too fast for the noise sweep")
    return pll_measure.edge_jitter(density[keep], frequency[keep], slew)


def switching_jitter(corner, name, lines, node, output, slew, sweep):
    trip = switching_point(corner, name, lines, node, output, sweep)
    return input_referred_jitter(corner, name, lines, node, output, slew, trip)


def ref_buffer_jitter(corner):
    vdd = corner.vdd
    lines = f"""vdd vdd 0 {vdd}
xrefbuf vdd 0 node ref ref_buffer
xload1 vdd 0 ref ref_b1 bench_inverter wn=1 wp=2
xload2 vdd 0 ref ref_b2 bench_inverter wn=1 wp=2
xload3 vdd 0 ref ref_b3 bench_inverter wn=1 wp=2
"""
    # the crystal oscillator's edge: VDD in 300 ps
    return switching_jitter(corner, "ref_buffer", lines, "node", "ref", vdd / 300e-12, (0.2 * vdd, 0.8 * vdd))


def divider_jitter(corner, amplitude, frequency):
    """Jitter of the divider's input stage, which turns the tank's sine into the prescaler's clock.

    The TSPC stages behind it switch on edges of a few tens of picoseconds and are left out."""
    vdd = corner.vdd
    lines = f"""vdd vdd 0 {vdd}
vin_p in_p 0 {vdd}
vin_n in_n 0 {vdd}
xdi vdd 0 in_p in_n ck divider_input
cck ck 0 6f
"""
    # a 128 fF coupling cap against about 10 fF of gate keeps 90% of the swing
    slew = 2 * np.pi * frequency * 0.9 * amplitude
    return switching_jitter(corner, "divider", lines, "xdi.gate_n", "ck", slew, (0.3 * vdd, 0.7 * vdd))


DTC_CODE = 512


def dtc_jitter(corner):
    """Jitter of the DTC at a middle code: the detector's noise on the ramp's slew, and the
    driver's current noise integrated over the ramp."""
    vdd = corner.vdd
    code_lines = "".join(f"vcode{bit} code{bit} 0 {vdd * ((DTC_CODE >> bit) & 1)}\n" for bit in range(10))
    code_nets = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    loads = """* sign flop and pfd inputs
xload1 vdd 0 out out_b1 bench_inverter wn=1 wp=2
xload2 vdd 0 out out_b2 bench_inverter wn=1 wp=2
"""

    # ramp slew and duration from one edge
    transient = f"""* dtc ramp at code {DTC_CODE}
{corner.includes}{BENCH_INVERTER}vdd vdd 0 {vdd}
{code_lines}vin in_src 0 pulse(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})
xstage1 vdd 0 in_src in_b bench_inverter wn=0.5 wp=1
xstage2 vdd 0 in_b in bench_inverter wn=1 wp=2
xdtc vdd 0 in 0 {code_nets} out dtc
{loads}.options method=trap
""" + control(["tran 1p 6n 0 5p", "wrdata dtc_ramp.txt v(in) v(xdtc.ramp)"])
    run(transient, "dtc_ramp", corner.directory)
    wave = read_wrdata(corner.directory / "dtc_ramp.txt")
    t = wave["time"]
    start = crossings(t, wave["v(in)"], vdd / 2, "rise")
    if start.size == 0:
        raise MeasurementError("dtc ramp run: no edge on in")

    lines = f"""vdd vdd 0 {vdd}
{code_lines}vin in 0 {vdd}
xdtc vdd 0 in 0 {code_nets} out dtc
{loads}"""
    trip = switching_point(corner, "dtc", lines, "xdtc.ramp", "xdtc.mid", (0.2 * vdd, 0.8 * vdd))
    crossing = crossings(t, wave["v(xdtc.ramp)"], trip, "rise")
    crossing = crossing[crossing > start[0]]
    if crossing.size == 0:
        raise MeasurementError("dtc ramp run: the ramp never reached the detector's threshold")
    slew = float(np.interp(crossing[0], t, np.gradient(wave["v(xdtc.ramp)"], t)))
    duration = crossing[0] - start[0]
    if slew <= 0:
        raise MeasurementError("dtc ramp falls at the threshold")
    detector_jitter = input_referred_jitter(corner, "dtc", lines, "xdtc.ramp", "xdtc.mid", slew, trip)

    deck = f"""* dtc driver current noise with the ramp held at the threshold
{corner.includes}{BENCH_INVERTER}{lines}vhold xdtc.ramp 0 dc {trip:.6f} ac 1
{probe_lines('vhold')}""" + control(["op", "let held = i(vhold)", "print held", noise_sweep("vhold"), "setplot noise1",
                                     "wrdata dtc_current_noise.txt onoise_spectrum"])
    values = read_measures(run(deck, "dtc_current_noise", corner.directory))
    if "held" not in values:
        raise SimulationError("dtc current noise: no held current")
    current = abs(values["held"])
    frequency, density = read_noise(corner.directory, "dtc_current_noise.txt")
    white = float(np.median(density[(frequency > 1e7) & (frequency < 1e9)]))
    driver_jitter = np.sqrt(white * duration / 2) / current
    return float(np.hypot(detector_jitter, driver_jitter))
