import re
from pathlib import Path

import numpy as np

from gincolt import measure
from gincolt.measure import MeasurementError, crossings
from gincolt.spice import BENCH_INVERTER, SimulationError, read_measures, read_wrdata, run

import dtc
import dtc_measure
import pll_measure
import pump_measure
import sign_flop

ROOT = Path(__file__).resolve().parents[1]
FREF = 100e6
PERIOD = 1 / FREF
BANDS = 8
TAIL_CODES = 4
PUMP_TRIMS = 4
PUMP_NOMINAL = 2

# one fixed step for every oscillator run: 1/50 of a 1.86 GHz period
VCO_STEP = 1 / (50 * 1.86e9)
PAIR_SETTLE, PAIR_WINDOW = 8e-9, 5e-9
CURVE_SETTLE, CURVE_WINDOW = 10e-9, 8e-9
# the bands in use get nine points across the window, since the local gain at each
# channel's lock point sets its bandwidth; the gain turns by up to a third within 0.2 V
CURVE_VCTRL = (0.40, 0.5125, 0.625, 0.7375, 0.85, 0.9625, 1.075, 1.1875, 1.30)
OUTPUT_RANGE = (1.82e9, 1.90e9)
AMPLITUDE_BAND = 4

PUMP_VCTRL = 0.85


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def ports(cell):
    """Ports of a project subcircuit, read from its file in spice/."""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"spice/{cell}.sp has no subcircuit {cell}")
    return match.group(1).split()


def instance(name, cell, nets=None):
    """An instance whose nets carry the port names, vss on ground, unless nets renames some."""
    nets = dict(nets or {})
    nets.setdefault("vss", "0")
    return f"{name} " + " ".join(nets.get(port, port) for port in ports(cell)) + f" {cell}"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, ".endc", ".end", ""])


def bias_lines(vdd):
    """The bias block, enabled; each deck loads the outputs it leaves unused with a diode."""
    return f"""vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
"""


def diode(net, width=2):
    return (f"xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 "
            f"ad={0.29 * width:.3g} as={0.29 * width:.3g} pd={2 * width + 0.58:.3g} ps={2 * width + 0.58:.3g}\n")


# bias presets

def presets(corner):
    deck = f"""* bias presets
{corner.includes}{bias_lines(corner.vdd)}{diode('ib_cp')}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_amp')}{diode('ib_det')}
""" + control(["op", "let low = v(vlo)", "let middle = v(vmid)", "let high = v(vhi)",
                "print low middle high"])
    values = read_measures(run(deck, "presets", corner.directory))
    try:
        return values["low"], values["middle"], values["high"]
    except KeyError as error:
        raise SimulationError(f"presets: no value for {error}") from error


# oscillator

def vco_lines(corner, code=None, band=0, vctrl=0.85, source=None):
    """The vco level with its bias, the divider input and the LO load, as the loop has them."""
    code = TAIL_CODES - 1 if code is None else code
    high, middle, low = (corner.vdd * bit for bit in bits(band, 3))
    lines = bias_lines(corner.vdd) + diode("ib_cp") + diode("ib_amp")
    lines += f"""vvctrl vctrl 0 {source or f'dc {vctrl}'}
vband2 band2 0 {high}
vband1 band1 0 {middle}
vband0 band0 0 {low}
vamp1 amp1 0 {corner.vdd * (code >> 1)}
vamp0 amp0 0 {corner.vdd * (code & 1)}
"""
    lines += instance("xvco", "vco") + "\n"
    lines += f"""xdivider_input vdd 0 tank_p tank_n ck divider_input
* prescaler clock input
cck ck 0 6f
clo_p lo_p 0 150f
clo_n lo_n 0 150f
"""
    return lines


def vco_runs(corner, points, settle, window, name):
    """Frequency and tank amplitude for each (band, vctrl, tail code), one transient each."""
    vdd = corner.vdd
    body = []
    for index, (band, vctrl, code) in enumerate(points):
        body += [f"alter vband{2 - k} dc = {vdd * bit}" for k, bit in enumerate(bits(band, 3))]
        body.append(f"alter vvctrl dc = {vctrl}")
        body += [f"alter vamp1 dc = {vdd * (code >> 1)}", f"alter vamp0 dc = {vdd * (code & 1)}"]
        body += [f"tran {VCO_STEP:.6g} {settle + window:.6g} {settle:.6g} {VCO_STEP:.6g}",
                 f"wrdata {name}_{index:02d}.txt v(tank_p) v(tank_n)", "destroy all"]
    deck = f"""* oscillator runs {name}
{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
.options method=trap
{vco_lines(corner)}.ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}
""" + control(body)
    run(deck, name, corner.directory)
    results = []
    for index in range(len(points)):
        wave = read_wrdata(corner.directory / f"{name}_{index:02d}.txt")
        t = wave["time"]
        f = measure.frequency(t, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
        results.append((pll_measure.trap_corrected(f, VCO_STEP), measure.amplitude(t, wave["v(tank_p)"])))
    return results


def tuning(corner, vlo, vhi, code, channel=None):
    """Tuning curve of every band at a tail code: a short pair at vlo and vhi, and the whole
    window for the bands in use, or with a channel frequency for the bands whose pair reaches it."""
    pairs = [(band, vctrl, code) for band in range(BANDS) for vctrl in (vlo, vhi)]
    pair_results = vco_runs(corner, pairs, PAIR_SETTLE, PAIR_WINDOW, "vco_pairs")
    curves = {}
    for band in range(BANDS):
        (f_low, _), (f_high, _) = pair_results[2 * band:2 * band + 2]
        curves[band] = ([vlo, vhi], [f_low, f_high])
    in_use = [band for band in range(BANDS)
              if min(curves[band][1]) < OUTPUT_RANGE[1] and max(curves[band][1]) > OUTPUT_RANGE[0]]
    if channel is not None:
        in_use = [band for band in in_use if min(curves[band][1]) <= channel <= max(curves[band][1])]
    if not in_use:
        raise MeasurementError("no band reaches the output range" if channel is None
                               else f"no band reaches {channel / 1e9:.4f} GHz between vlo and vhi")
    points = [(band, vctrl, code) for band in in_use for vctrl in CURVE_VCTRL]
    results = vco_runs(corner, points, CURVE_SETTLE, CURVE_WINDOW, "vco_curves")
    for k, band in enumerate(in_use):
        frequencies = [f for f, _ in results[k * len(CURVE_VCTRL):(k + 1) * len(CURVE_VCTRL)]]
        curves[band] = (list(CURVE_VCTRL), frequencies)
    return curves, in_use


def amplitudes(corner, vmid):
    """Tank amplitude (peak, each side) at every tail code, middle band at vmid."""
    points = [(AMPLITUDE_BAND, vmid, code) for code in range(TAIL_CODES)]
    return [a for _, a in vco_runs(corner, points, CURVE_SETTLE, CURVE_WINDOW, "vco_amplitude")]


# load on vctrl: a step of vctrl about the lock point with the tank running, against the same run
# without the step, read from the tank's frequency and the charge that the step draws
LOAD_STEP = 40e-3
LOAD_SETTLE, LOAD_BEFORE, LOAD_AFTER = 12e-9, 16e-9, 320e-9
LOAD_EDGE = 100e-12
LOAD_WINDOW = 8


def vco_load(corner, band, vctrl, code):
    """The vco level's load on vctrl and its tuning lag, from two transients at the band, control
    voltage and tail code given: (load charged at once, further load through the varactor bias,
    fast share, lag).

    vctrl steps by LOAD_STEP across the given voltage while the tank oscillates, so the
    varactors see the tank's swing as they do in lock. The second run holds vctrl, and the
    difference of the two takes out the tank's own settling, which at ff_1v89_m40c still moves
    its frequency by tens of kHz a ns when the step comes."""
    start = LOAD_SETTLE + LOAD_BEFORE
    low = vctrl - LOAD_STEP / 2
    source = f"pwl(0 {low} {start:.6e} {low} {start + LOAD_EDGE:.6e} {{{low}+lift}})"
    stop = start + LOAD_AFTER
    deck = f"""* vco load on vctrl and its tuning lag
{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
.param lift={LOAD_STEP}
.options method=trap
{vco_lines(corner, code, band, low, source)}.ic v(tank_p)={corner.vdd + 0.1} v(tank_n)={corner.vdd - 0.1}
""" + control([f"tran {VCO_STEP:.6g} {stop:.6g} {LOAD_SETTLE:.6g} {VCO_STEP:.6g}",
               "wrdata vco_step.txt v(tank_p) v(tank_n) i(vvctrl)",
               "alterparam lift=0", "reset",
               f"tran {VCO_STEP:.6g} {stop:.6g} {LOAD_SETTLE:.6g} {VCO_STEP:.6g}",
               "wrdata vco_held.txt v(tank_p) v(tank_n) i(vvctrl)"])
    run(deck, "vco_load", corner.directory)

    frequencies, charges, middles = [], [], None
    for name in ("vco_step", "vco_held"):
        wave = read_wrdata(corner.directory / f"{name}.txt")
        t = wave["time"]
        tank = crossings(t, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0, "rise")
        edges = tank[::LOAD_WINDOW]
        if edges.size < 8:
            raise MeasurementError(f"the tank ran too few cycles in the run {name}")
        keep = (edges[1:] <= start) | (edges[:-1] >= start + LOAD_EDGE)
        centres = (0.5 * (edges[1:] + edges[:-1]))[keep]
        # the source's current flows into vctrl as -i(vvctrl)
        charge = np.concatenate([[0.0], np.cumsum(-0.5 * (wave["i(vvctrl)"][1:] + wave["i(vvctrl)"][:-1])
                                                  * np.diff(t))])
        frequency = (LOAD_WINDOW / np.diff(edges))[keep]
        stored = pll_measure.window_means(t, charge, edges)[keep]
        if middles is None:
            middles = centres
        else:
            frequency = np.interp(middles, centres, frequency)
            stored = np.interp(middles, centres, stored)
        frequencies.append(frequency)
        charges.append(stored)

    _, at_once, settled, lag = pll_measure.step_fit(middles, frequencies[0] - frequencies[1], start, LOAD_BEFORE)
    if settled <= 0:
        raise MeasurementError("a rise of vctrl lowered the tank frequency")
    share = at_once / settled
    if not 0 < share <= 1.02:
        raise MeasurementError(f"the share of the step that reaches the varactors at once is {share:.3f}")
    _, charged, total, _ = pll_measure.step_fit(middles, charges[0] - charges[1], start, LOAD_BEFORE, lag)
    load, slow = charged / LOAD_STEP, (total - charged) / LOAD_STEP
    if load <= 0 or slow < -0.02 * load:
        raise MeasurementError(f"vctrl draws {load:.3g} F at once and {slow:.3g} F more later")
    return load, max(slow, 0.0), min(share, 1.0), lag


# the ramp spans both thresholds at 0.6 V/us, slow enough that the detector's lag stays near 4 mV
SWING_LOW, SWING_HIGH, SWING_TIME = 0.15, 0.75, 1e-6
SWING_STOP = 0.9


def amp_detect_thresholds(corner):
    """Tank amplitudes at which high rises and low falls, from one run with a slowly rising amplitude."""
    vdd = corner.vdd
    swing = f"({SWING_LOW} + {SWING_HIGH - SWING_LOW} * time / {SWING_TIME})"
    lines = ["* amplitude detector thresholds", corner.includes.rstrip(),
             bias_lines(vdd).rstrip(), diode("ib_cp").rstrip(), diode("ib_vco", 10).rstrip(),
             diode("ib_buf", 5).rstrip(), diode("ib_amp").rstrip(),
             "* a 1.86 GHz tank swing, through the tank's own 150 Ohm",
             f"bswing_p src_p 0 v = {vdd} + {swing} * sin(2 * pi * 1.86e9 * time)",
             f"bswing_n src_n 0 v = {vdd} - {swing} * sin(2 * pi * 1.86e9 * time)",
             "rswing_p src_p tank_p 150", "rswing_n src_n tank_n 150",
             instance("xdetect", "amp_detect", {"ib": "ib_det"}),
             "* logic inputs",
             "chigh high 0 2f", "clow low 0 2f",
             ".options method=trap"]
    # the run stops once high has risen all the way, since low falls well before it and the rest
    # of the ramp reads nothing; the points up to there are those of the whole ramp
    body = [f"stop when v(high) > {SWING_STOP * vdd:.4g}",
            f"tran {VCO_STEP:.6g} {SWING_TIME:.6g} 0 {2 * VCO_STEP:.6g}", "wrdata amp_detect.txt v(high) v(low)"]
    run("\n".join(lines) + "\n" + control(body), "amp_detect", corner.directory)
    wave = read_wrdata(corner.directory / "amp_detect.txt")
    t = wave["time"]
    amplitude = SWING_LOW + (SWING_HIGH - SWING_LOW) * t / SWING_TIME
    level = vdd / 2
    thresholds = []
    for node, edge in (("v(high)", "rise"), ("v(low)", "fall")):
        times = crossings(t, wave[node], level, edge)
        times = times[times > 0.05 * SWING_TIME]
        if times.size != 1:
            raise MeasurementError(f"{node} switched {times.size} times on the rising amplitude, once expected")
        thresholds.append(float(np.interp(times[0], t, amplitude)))
    return tuple(thresholds)


# pump

def pump_currents(corner):
    """Up and down current at every trim code, by DC with vctrl held at the middle of the window."""
    vdd = corner.vdd
    body = []
    for trim in range(PUMP_TRIMS):
        high, low = bits(trim, 2)
        body += [f"alter vtrim1 dc = {vdd * high}", f"alter vtrim0 dc = {vdd * low}",
                 f"alter vup dc = {vdd}", f"alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
                 "op", f"let up{trim} = i(vforce)", f"print up{trim}",
                 "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                 "op", f"let dn{trim} = -i(vforce)", f"print dn{trim}"]
    deck = f"""* pump currents
{corner.includes}{bias_lines(vdd)}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_det')}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vforce vctrl 0 {PUMP_VCTRL}
{instance('xcp', 'charge_pump', {'en': 'vdd', 'iref': 'ib_cp'})}
""" + control(body)
    values = read_measures(run(deck, "pump_currents", corner.directory))
    try:
        up = [values[f"up{trim}"] for trim in range(PUMP_TRIMS)]
        dn = [values[f"dn{trim}"] for trim in range(PUMP_TRIMS)]
    except KeyError as error:
        raise SimulationError(f"pump currents: no value for {error}") from error
    if min(up + dn) <= 0:
        raise MeasurementError("a pump current flows the wrong way")
    return up, dn


# charge gain: at each of five control voltages, a settling cycle and then three fb offsets at the pins
CHARGE_VCTRL = (0.40, 0.625, 0.85, 1.075, 1.30)
CHARGE_OFFSETS = (-45e-12, 0.0, 45e-12)
CHARGE_FIRST = 6e-9
# a bench switch holds vctrl and the top of C1 at the level through the operating point and the
# settling cycle, and the filter floats from 3 ns before the first measured edge as it does in the
# loop, so that each cycle's charge includes the pump's recovery from its pulse
CHARGE_OPEN, CHARGE_LEAD, CHARGE_TAIL = 3e-9, 2e-9, 0.5e-9
# a tenth of the default reltol lets the step follow each pulse and stride between them, which
# reads the gain within 0.3% of a 5 ps fixed step in about 60% of the processor time of a 10 ps one
CHARGE_STEP = 50e-12
CHARGE_OPTIONS = "reltol=1e-4"


def pump_charge(corner, ref_delay, fb_delay, c1, c2, trims=range(PUMP_TRIMS)):
    """Charge a cycle per second of fb offset at each trim given and each of CHARGE_VCTRL.

    Each level runs from its own operating point, because the pump's replica loop takes far
    longer than a few reference cycles to follow a step of vctrl. Returns the gains (one row a
    trim, None for a trim not run), the zero-charge offset of the nominal trim at PUMP_VCTRL, which
    is the static error, and the reset delay."""
    trims = sorted(set(trims) | {PUMP_NOMINAL})
    vdd = corner.vdd
    offsets = (0.0,) + CHARGE_OFFSETS
    ref_times = CHARGE_FIRST + PERIOD * np.arange(len(offsets))
    fb_times = ref_times + ref_delay - fb_delay + np.array(offsets)
    # the run ends just past the last window, far enough on that the step ahead of the stop
    # leaves every point of the window as it was
    stop = ref_times[-1] + PERIOD - CHARGE_LEAD + CHARGE_TAIL

    def clock(name, node, times, edge):
        points = ["0 0"]
        for time in times:
            points += [f"{time - edge / 2:.6e} 0", f"{time + edge / 2:.6e} {vdd}",
                       f"{time + PERIOD / 2:.6e} {vdd}", f"{time + PERIOD / 2 + edge:.6e} 0"]
        return f"v{name} {node} 0 pwl({' '.join(points)})\n"

    opened = ref_times[1] - CHARGE_OPEN
    body = [f"option {CHARGE_OPTIONS}"]
    for trim in trims:
        high, low = bits(trim, 2)
        body += [f"alter vtrim1 dc = {vdd * high}", f"alter vtrim0 dc = {vdd * low}"]
        for index, vctrl in enumerate(CHARGE_VCTRL):
            body += [f"alter vlevel dc = {vctrl}", f"tran 1p {stop:.6e} 0 {CHARGE_STEP:.3g}",
                     f"wrdata charge{trim}{index}.txt v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlf.vint)"]
    deck = f"""* pump charge gain over the control window
{corner.includes}{BENCH_INVERTER}.options method=trap
{bias_lines(vdd)}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_det')}
{clock('ref', 'ref_src', ref_times, 300e-12)}rref ref_src ref_in 50
xrefbuf vdd 0 ref_in ref ref_buffer
{clock('fb', 'fb_src', fb_times, 100e-12)}xfb1 vdd 0 fb_src fb_b bench_inverter wn=1 wp=2
xfb2 vdd 0 fb_b fb bench_inverter wn=2 wp=4
{instance('xpfd', 'pfd')}
* logic input on wide
cwide wide 0 2f
vtrim1 trim1 0 0
vtrim0 trim0 0 0
{instance('xcp', 'charge_pump', {'en': 'vdd', 'iref': 'ib_cp'})}
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter
* bench preset of vctrl and the top of C1 until the measured cycles
.model hold_switch sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12
vlevel level 0 dc {CHARGE_VCTRL[0]}
vswitch close 0 pwl(0 {vdd} {opened:.6e} {vdd} {opened + 50e-12:.6e} 0)
shold_top vctrl level close 0 hold_switch
shold_c1 xlf.vint level close 0 hold_switch
""" + control(body)
    run(deck, "pump_charge", corner.directory)

    level = vdd / 2
    gains, zero, resets = [None] * PUMP_TRIMS, None, []
    for trim in trims:
        row = []
        for index, vctrl in enumerate(CHARGE_VCTRL):
            wave = read_wrdata(corner.directory / f"charge{trim}{index}.txt")
            t = wave["time"]
            ref = crossings(t, wave["v(ref)"], level, "rise")
            fb = crossings(t, wave["v(fb)"], level, "rise")
            if ref.size != len(offsets) or fb.size != len(offsets):
                raise MeasurementError(f"pump charge, trim {trim} at {vctrl} V: {ref.size} ref and "
                                       f"{fb.size} fb edges for {len(offsets)} cycles")
            source = ref_times[1:]
            charges = pll_measure.window_charges(t, wave["v(vctrl)"], wave["v(xlf.vint)"], c2, c1,
                                                 source - CHARGE_LEAD, source + PERIOD - CHARGE_LEAD)
            held = pump_measure.sample(t, wave["v(vctrl)"], source[0] - CHARGE_LEAD)
            if abs(held[0] - vctrl) > 1e-3:
                raise MeasurementError(f"pump charge, trim {trim}: vctrl started at {held[0]:.4f} V, not {vctrl} V")
            gain, offset_zero = pll_measure.charge_gain((fb - ref)[1:], charges)
            row.append(gain)
            if trim == PUMP_NOMINAL and abs(vctrl - PUMP_VCTRL) < 1e-9:
                zero = offset_zero
                resets.append(pll_measure.reset_delay(t, wave["v(up)"], wave["v(dn)"], level, ref[0] - 1e-9))
        gains[trim] = row
    if zero is None:
        raise MeasurementError(f"the charge runs have no level at {PUMP_VCTRL} V for the static error")
    return gains, zero, resets[0]


WINDOW_OFFSETS = np.arange(0.4e-9, 2.01e-9, 0.2e-9)
WINDOW_STEP, WINDOW_TAIL = 20e-12, 0.5e-9


def pfd_window(corner):
    """Smallest |fb - ref| at which wide is asserted, from a run whose fb offset grows a cycle at a time."""
    vdd = corner.vdd
    offsets = np.concatenate([WINDOW_OFFSETS, -WINDOW_OFFSETS])
    cycles = offsets.size
    first = 2e-9
    ref_times = first + PERIOD * np.arange(cycles)
    fb_times = ref_times + offsets
    # the run ends just past the last reading of wide, half a period after the last cycle's first edge
    stop = np.minimum(ref_times, fb_times).max() + PERIOD / 2 + WINDOW_TAIL

    def source(name, node, times, edge):
        points = ["0 0"]
        for time in times:
            points += [f"{time - edge / 2:.6e} 0", f"{time + edge / 2:.6e} {vdd}",
                       f"{time + PERIOD / 2:.6e} {vdd}", f"{time + PERIOD / 2 + edge:.6e} 0"]
        return f"v{name} {node} 0 pwl({' '.join(points)})\n"

    deck = f"""* pfd window
{corner.includes}{BENCH_INVERTER}.options method=trap
{bias_lines(vdd)}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_det')}
{source('ref', 'ref_src', ref_times, 300e-12)}rref ref_src ref_in 50
xrefbuf vdd 0 ref_in ref ref_buffer
{source('fb', 'fb_src', fb_times, 100e-12)}xfb1 vdd 0 fb_src fb_b bench_inverter wn=1 wp=2
xfb2 vdd 0 fb_b fb bench_inverter wn=2 wp=4
{instance('xpfd', 'pfd')}
{instance('xcp', 'charge_pump', {'en': 'vdd', 'trim1': 'vdd', 'trim0': '0', 'iref': 'ib_cp'})}
vhold vctrl 0 {PUMP_VCTRL}
* logic input on wide
cwide wide 0 2f
""" + control([f"tran 2p {stop:.6e} 0 {WINDOW_STEP:.3g}", "wrdata window.txt v(ref) v(fb) v(wide)"])
    run(deck, "pfd_window", corner.directory)
    wave = read_wrdata(corner.directory / "window.txt")
    t = wave["time"]
    level = vdd / 2
    ref = crossings(t, wave["v(ref)"], level, "rise")
    fb = crossings(t, wave["v(fb)"], level, "rise")
    if ref.size != cycles or fb.size != cycles:
        raise MeasurementError(f"pfd window: {ref.size} ref and {fb.size} fb edges for {cycles} cycles")
    measured = fb - ref
    wide = dtc_measure.levels_at(t, wave["v(wide)"], np.minimum(ref, fb) + PERIOD / 2, level)
    return pll_measure.window_edges(measured, wide)


# filter

FILTER_FREQUENCIES = np.logspace(3, 9, 25)


def filter_values(corner):
    """R1, C1 and C2 from the admittance that the loop filter shows at vctrl with no hold."""
    vdd = corner.vdd
    deck = f"""* loop filter admittance
{corner.includes}{bias_lines(vdd)}{diode('ib_cp')}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_amp')}{diode('ib_det')}
vforce vctrl 0 dc {PUMP_VCTRL} ac 1
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter
""" + control([f"ac dec 4 {FILTER_FREQUENCIES[0]:g} {FILTER_FREQUENCIES[-1]:g}",
               "let yr = -real(i(vforce))", "let yi = -imag(i(vforce))",
               "wrdata filter.txt yr yi"])
    run(deck, "filter", corner.directory)
    data = np.loadtxt(corner.directory / "filter.txt", skiprows=1, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 10:
        raise MeasurementError("filter run wrote too few points")
    return pll_measure.filter_parts(data[:, 0], data[:, 1] + 1j * data[:, 2])


HOLD_NUDGE = 20e-3


def hold_resistance(corner, presets):
    """Resistance of the preset path from the top of C1 to the bias, the largest of the three holds.

    vctrl is forced either side of each preset, and the path's resistance is the change of the
    top of C1 over the change of the current through it."""
    vdd = corner.vdd
    body = []
    for code, preset in enumerate(presets, start=1):
        high, low = bits(code, 2)
        body += [f"alter vhold1 dc = {vdd * high}", f"alter vhold0 dc = {vdd * low}"]
        for side, value in (("a", preset - HOLD_NUDGE), ("b", preset + HOLD_NUDGE)):
            body += [f"alter vforce dc = {value:.6f}", "op",
                     f"let i{code}{side} = -i(vforce)", f"let v{code}{side} = v(xlf.vint)",
                     f"print i{code}{side} v{code}{side}"]
    deck = f"""* hold path resistance
{corner.includes}{bias_lines(vdd)}{diode('ib_cp')}{diode('ib_vco', 10)}{diode('ib_buf', 5)}{diode('ib_amp')}{diode('ib_det')}
vforce vctrl 0 dc {PUMP_VCTRL}
vhold1 hold1 0 0
vhold0 hold0 0 0
xlf vdd vctrl 0 vlo vmid vhi hold1 hold0 loop_filter
""" + control(body)
    values = read_measures(run(deck, "hold", corner.directory))
    resistances = []
    for code, preset in enumerate(presets, start=1):
        try:
            currents = values[f"i{code}b"] - values[f"i{code}a"]
            voltages = values[f"v{code}b"] - values[f"v{code}a"]
            middle = 0.5 * (values[f"v{code}b"] + values[f"v{code}a"])
        except KeyError as error:
            raise SimulationError(f"hold run: no value for {error}") from error
        if abs(middle - preset) > HOLD_NUDGE:
            raise MeasurementError(f"hold {code} does not connect the preset at {preset:.3f} V")
        resistances.append(pll_measure.path_resistance(voltages, currents))
    return max(resistances)


# dtc

def dtc_delays(corner):
    """Delay of every code, relative to code 0, from one staircase over a subset in lock timing,
    the code-0 delay and the fit's residual over the codes that the coder issues."""
    timing = dtc.lock_timing(corner)
    codes = np.union1d(pll_measure.dtc_staircase_codes(), [timing.top])
    run = dtc.measure_curve(corner, codes, "dtc_staircase", timing)
    curve, residual = pll_measure.dtc_curve(codes, run.delays, timing.top)
    return curve, float(run.delays[0]), residual, timing.top


# divider and reference buffer

DIVIDER_FREQUENCY = 1.86e9
DIVIDER_PERIODS = 4


def divider_delay(corner):
    """Tank's rising crossing to div_out, modulo a VCO period, divider at 18 on a tank-like source."""
    vdd = corner.vdd
    modulus = 18
    stop = (DIVIDER_PERIODS + 1.5) * modulus / DIVIDER_FREQUENCY
    step = 1 / (50 * DIVIDER_FREQUENCY)
    deck = f"""* divider delay
{corner.includes}.include {ROOT / 'spice' / 'divider.sp'}
.options method=trap
vdd vdd 0 {vdd}
vp src_p 0 sin({vdd} 0.5 {DIVIDER_FREQUENCY:g})
vn src_n 0 sin({vdd} -0.5 {DIVIDER_FREQUENCY:g})
rp src_p in_p 150
rn src_n in_n 150
vs1 s1 0 0
vs0 s0 0 0
xdiv vdd 0 in_p in_n s1 s0 div_out pout divider
* dtc input and the freq_counter's clock
cdtc div_out 0 15f
cpout pout 0 5f
""" + control([f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "wrdata divider.txt v(in_p) v(in_n) v(div_out)"])
    run(deck, "divider", corner.directory)
    wave = read_wrdata(corner.directory / "divider.txt")
    t = wave["time"]
    tank = crossings(t, wave["v(in_p)"] - wave["v(in_n)"], 0.0, "rise")
    out = crossings(t, wave["v(div_out)"], vdd / 2, "rise")
    out = out[out > 2 * modulus / DIVIDER_FREQUENCY]
    if out.size < 2 or tank.size < 2:
        raise MeasurementError("divider run: too few edges")
    delays = []
    for edge in out:
        before = tank[tank < edge]
        if before.size == 0:
            raise MeasurementError("a divider edge has no tank edge before it")
        delays.append(edge - before[-1])
    # the edge is taken from the last tank crossing before it, so a delay past a period is folded
    return float(np.mean(delays))


def edge_delays(corner):
    """Reference buffer delay, ref_in to ref, and that of the bench's fb driver, fb_src to fb."""
    vdd = corner.vdd
    deck = f"""* reference buffer and fb driver delays
{corner.includes}{BENCH_INVERTER}.options method=trap
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 300p 300p {PERIOD / 2 - 300e-12:.6e} {PERIOD:.6e})
rref ref_src ref_in 50
xrefbuf vdd 0 ref_in ref ref_buffer
vfb fb_src 0 pulse(0 {vdd} 1n 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
xfb1 vdd 0 fb_src fb_b bench_inverter wn=1 wp=2
xfb2 vdd 0 fb_b fb bench_inverter wn=2 wp=4
* pfd, sign flop and logic inputs on ref, pfd and sign flop inputs on fb
xload1 vdd 0 ref ref_b1 bench_inverter wn=1 wp=2
xload2 vdd 0 ref ref_b2 bench_inverter wn=1 wp=2
xload3 vdd 0 ref ref_b3 bench_inverter wn=1 wp=2
xload4 vdd 0 fb fb_b1 bench_inverter wn=1 wp=2
xload5 vdd 0 fb fb_b2 bench_inverter wn=1 wp=2
""" + control([f"tran 1p {1e-9 + 2.5 * PERIOD:.6e} 0 5p", "wrdata edges.txt v(ref_in) v(ref) v(fb_src) v(fb)"])
    run(deck, "edge_delays", corner.directory)
    wave = read_wrdata(corner.directory / "edges.txt")
    t = wave["time"]
    level = vdd / 2
    delays = []
    for source, out in (("v(ref_in)", "v(ref)"), ("v(fb_src)", "v(fb)")):
        start = crossings(t, wave[source], level, "rise")
        stop = crossings(t, wave[out], level, "rise")
        if start.size < 2 or stop.size < 2:
            raise MeasurementError(f"edge delay run: too few edges on {out}")
        delays.append(float(np.mean(stop[:2] - start[:2])))
    return delays[0], delays[1]


# sign flop

FLOP_SWEEP = np.arange(-40e-12, 40.1e-12, 2e-12)
FLOP_END_SWEEP = np.arange(-12e-12, 12.1e-12, 2e-12)
FLOP_DELAY_TRIMS = 9


def flop_decisions(corner, offsets, trims, name):
    """Offset at the pins, decision and fb delay inside the flop for every cycle of one run."""
    waveform, _ = sign_flop.simulate(corner, list(offsets), list(trims), name)
    level = corner.vdd / 2
    ref, measured = sign_flop.pin_offsets(waveform, level, len(offsets))
    t = waveform["time"]
    early = dtc_measure.levels_at(t, waveform["v(early)"], ref + sign_flop.SAMPLE_DELAY, level)
    fb = crossings(t, waveform["v(fb)"], level, "rise")
    inner = crossings(t, waveform["v(xflop.fbd)"], level, "rise")
    if inner.size != fb.size:
        raise MeasurementError(f"{name}: {inner.size} inner fb edges for {fb.size} at the pins")
    return measured, np.asarray(early), inner - fb


def sign_flop_thresholds(corner):
    """Threshold of every trim: a sweep at the centre trim, the fb delay at a few trims, and
    short sweeps at both end trims where that delay says their thresholds lie."""
    top = 2 ** sign_flop.BITS - 1
    centre = (top + 1) // 2
    delay_trims = np.unique(np.linspace(0, top, FLOP_DELAY_TRIMS).round().astype(int))
    delay_trims = delay_trims[delay_trims != centre]
    offsets = list(FLOP_SWEEP) + [0.0] * delay_trims.size
    trims = [centre] * FLOP_SWEEP.size + list(delay_trims)
    measured, early, delays = flop_decisions(corner, offsets, trims, "flop_centre")
    sweep = slice(0, FLOP_SWEEP.size)
    centre_threshold = dtc_measure.decision_threshold(measured[sweep], early[sweep])
    skew = float(np.mean(measured[sweep] - FLOP_SWEEP))
    delay_points = np.concatenate([[centre], delay_trims])
    delay_values = np.concatenate([[np.mean(delays[sweep])], delays[FLOP_SWEEP.size:]])
    order = np.argsort(delay_points)
    every = np.interp(np.arange(top + 1), delay_points[order], delay_values[order])

    offsets, trims = [], []
    for trim in (0, top):
        guess = centre_threshold - (every[trim] - every[centre]) - skew
        offsets += list(guess + FLOP_END_SWEEP)
        trims += [trim] * FLOP_END_SWEEP.size
    measured, early, _ = flop_decisions(corner, offsets, trims, "flop_ends")
    count = FLOP_END_SWEEP.size
    ends = [dtc_measure.decision_threshold(measured[:count], early[:count]),
            dtc_measure.decision_threshold(measured[count:], early[count:])]
    return pll_measure.thresholds_per_trim([0, centre, top], [ends[0], centre_threshold, ends[1]], every)
