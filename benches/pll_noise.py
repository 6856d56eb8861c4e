import numpy as np

from gincolt.measure import MeasurementError, crossings
from gincolt.spice import BENCH_INVERTER, SimulationError, read_measures, read_wrdata, run

import pll_measure
from pll_blocks import (PERIOD, PUMP_VCTRL, ROOT, bias_lines, bits, control, diode, instance, vco_lines)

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


def read_noise(corner, name):
    """Frequency and one-sided density (unit^2/Hz) that wrdata left for onoise_spectrum."""
    data = np.loadtxt(corner.directory / name, skiprows=1, ndmin=2)
    if data.shape[0] < 4 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{name}: no noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def on_grid(frequency, density):
    return np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(np.maximum(density, 1e-60))))


def probe_lines(source):
    """v(probe) follows the current through source; the H source adds no noise."""
    return f"hprobe probe 0 {source} 1\nrprobe probe 0 1g noisy=0\n"


# oscillator

def isf_deck(corner, band, vctrl, code, period, kicked):
    vdd = corner.vdd
    step = period / STEPS_PER_PERIOD
    width = KICK_WIDTH * step
    stop = KICK_START + (KICKS + 1) * KICK_SPACING * period
    points = ["0 0"]
    times = KICK_START + KICK_SPACING * period * np.arange(KICKS)
    peak = KICK_CHARGE / width if kicked else 0.0
    for time in times:
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    statics = [f"alter vband{2 - k} dc = {vdd * bit}" for k, bit in enumerate(bits(band, 3))]
    deck = f"""* oscillator phase sensitivity {'with' if kicked else 'without'} kicks
{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
.options method=trap
{vco_lines(corner, code)}* charge into tank_p and out of tank_n
ikick tank_n tank_p pwl({' '.join(points)})
.ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}
"""
    name = "isf_kicked" if kicked else "isf_free"
    body = statics + [f"alter vvctrl dc = {vctrl}",
                      f"tran {step:.6g} {stop:.6g} {KICK_START - 4 * period:.6g} {step:.6g}",
                      f"wrdata {name}.txt v(tank_p) v(tank_n)"]
    return deck + control(body), name, times


def phase_sensitivity(corner, band, vctrl, code, period):
    """Phase step a coulomb at points over the cycle, the free run's waveform and its period."""
    waves = {}
    for kicked in (False, True):
        deck, name, times = isf_deck(corner, band, vctrl, code, period, kicked)
        run(deck, name, corner.directory)
        waves[kicked] = read_wrdata(corner.directory / f"{name}.txt")
    free = waves[False]
    t = free["time"]
    reference = crossings(t, free["v(tank_p)"] - free["v(tank_n)"], 0.0, "rise")
    kicked = crossings(waves[True]["time"], waves[True]["v(tank_p)"] - waves[True]["v(tank_n)"], 0.0, "rise")
    measured = float(np.mean(np.diff(reference)))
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


def tank_noise(corner, band, vctrl, code, tank_p, tank_n):
    """Differential noise current into the tank with its nodes held at each point of the cycle.

    Returns the white floor at each point (A^2/Hz) and the slower part above it as a signed
    amplitude (A/rtHz on GRID). Its sign is that of the tail current's coupling into the
    differential current at the point, from an ac run, since the tail carries most of it."""
    vdd = corner.vdd
    body = [f"alter vband{2 - k} dc = {vdd * bit}" for k, bit in enumerate(bits(band, 3))]
    body.append(f"alter vvctrl dc = {vctrl}")
    for index, (vp, vn) in enumerate(zip(tank_p, tank_n)):
        body += [f"alter vhold_p dc = {vp:.6f}", f"alter vhold_n dc = {vn:.6f}", "op",
                 f"noise v(probe) itail_probe dec 8 {GRID[0]:g} {NOISE_TOP:g}", "setplot noise1",
                 f"wrdata tank_noise{index}.txt onoise_spectrum", "destroy all",
                 f"ac lin 1 {GRID[0]:g} {GRID[0]:g}", f"let coupling{index} = real(v(probe))",
                 f"print coupling{index}", "destroy all"]
    deck = f"""* tank noise currents over the cycle
{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
{vco_lines(corner, code)}vhold_p tank_p 0 {vdd}
vhold_n tank_n 0 {vdd}
itail_probe 0 ib_vco dc 0 ac 1
* half the difference of the currents into the held nodes
hprobe_p probe_half 0 vhold_p 0.5
hprobe_n probe probe_half vhold_n -0.5
rprobe probe 0 1g noisy=0
""" + control(body)
    values = read_measures(run(deck, "tank_noise", corner.directory))
    white, slow = [], []
    for index in range(len(tank_p)):
        if f"coupling{index}" not in values:
            raise SimulationError(f"tank noise: no tail coupling at point {index}")
        frequency, density = read_noise(corner, f"tank_noise{index}.txt")
        floor = float(density.min())
        white.append(floor)
        sign = 1.0 if values[f"coupling{index}"] >= 0 else -1.0
        slow.append(sign * np.sqrt(np.maximum(on_grid(frequency, density) - floor, 0.0)))
    return np.array(white), np.array(slow)


def vco_phase_noise(corner, band, vctrl, code, period):
    """L(f) in dBc/Hz on GRID at the band and control voltage of a channel, and its working parts."""
    phase, sensitivity, free, measured = phase_sensitivity(corner, band, vctrl, code, period)
    points, tank_p, tank_n = cycle_points(free, measured)
    white, slow = tank_noise(corner, band, vctrl, code, tank_p, tank_n)
    # sensitivity at the noise points of the cycle, periodic interpolation
    wrapped = np.concatenate([phase - 1, phase, phase + 1])
    values = np.concatenate([sensitivity] * 3)
    at_points = np.interp(points, wrapped, values)
    lssb = pll_measure.oscillator_phase_noise(GRID, at_points, white, slow)
    white_only = pll_measure.oscillator_phase_noise(GRID, at_points, white, np.zeros_like(slow))
    return 10 * np.log10(lssb), dict(phase=phase, sensitivity=sensitivity, white=white,
                                      white_dbc=10 * np.log10(white_only))


# pump

def pump_noise(corner):
    """Output current noise of the pump with both switches conducting, vctrl at the middle of the window."""
    vdd = corner.vdd
    deck = f"""* pump output noise, up and down on
{corner.includes}{bias_lines(vdd)}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_det')}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vforce vctrl 0 dc {PUMP_VCTRL} ac 1
{instance('xcp', 'charge_pump', {'en': 'vdd', 'trim1': '0', 'trim0': 'vdd', 'iref': 'ib_cp'})}
{probe_lines('vforce')}""" + control(["op", noise_sweep("vforce"), "setplot noise1", "wrdata pump_noise.txt onoise_spectrum"])
    run(deck, "pump_noise", corner.directory)
    frequency, density = read_noise(corner, "pump_noise.txt")
    return on_grid(frequency, density)


# edges

def switching_point(corner, name, lines, node, output, sweep):
    """Voltage held on node that puts output at VDD/2, by a DC sweep."""
    low, high = sweep
    deck = f"""* {name} switching point
{corner.includes}{BENCH_INVERTER}{lines}
vnode {node} 0 {(low + high) / 2}
""" + control([f"dc vnode {low} {high} {(high - low) / 400:.6g}", f"wrdata {name}_dc.txt v({output})"])
    run(deck, f"{name}_dc", corner.directory)
    data = read_wrdata(corner.directory / f"{name}_dc.txt")
    trips = [crossings(data["v-sweep"], data[f"v({output})"], corner.vdd / 2, edge) for edge in ("rise", "fall")]
    trips = np.sort(np.concatenate(trips))
    if trips.size != 1:
        raise MeasurementError(f"{name}: the output crosses VDD/2 {trips.size} times over the sweep, once expected")
    return float(trips[0])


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
    frequency, density = read_noise(corner, f"{name}_noise.txt")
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
xdtc vdd 0 in {code_nets} out dtc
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
xdtc vdd 0 in {code_nets} out dtc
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
    frequency, density = read_noise(corner, "dtc_current_noise.txt")
    white = float(np.median(density[(frequency > 1e7) & (frequency < 1e9)]))
    driver_jitter = np.sqrt(white * duration / 2) / current
    return float(np.hypot(detector_jitter, driver_jitter))
