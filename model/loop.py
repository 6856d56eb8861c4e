import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm

from model.plant import CTRL_DEFAULTS, Plant, VcoLoad

FRACTION_BITS = 16
CODER_SHIFT = 22
# a delay of a few ns turns by under 20 deg at 50 MHz, where a third-order Pade is still exact to 1e-6
DELAY_ORDER = 3


def filter_impedance(r1, c1, c2, load=None):
    """Transimpedance of R1-C1 || C2 from pump current to vctrl, with the VCO's load beside C2."""
    load = load or VcoLoad()
    series = np.array([r1 * c1, 1.0])
    lag = np.array([load.lag, 1.0])
    admittance = np.polyadd(np.polyadd(np.polymul(np.polymul([c2 + load.fast], series), lag),
                                       np.polymul([c1], lag)), np.polymul([load.slow], series))
    return control.tf(np.polymul(series, lag), np.polymul(admittance, [1.0, 0.0]))


def tuning_transfer(load=None):
    """The VCO's tuning voltage per volt of vctrl: the fast share at once, the rest with the lag."""
    load = load or VcoLoad()
    return control.tf([load.share * load.lag, 1.0], [load.lag, 1.0])


def open_loop(icp, kvco, n_value, r1, c1, c2, load=None, delay=0.0):
    """Loop gain of the type-II loop in continuous time, with the feedback edge's delay."""
    integrator = control.tf([1.0], [1.0, 0.0])
    path = control.minreal(filter_impedance(r1, c1, c2, load) * tuning_transfer(load), verbose=False)
    loop = icp * kvco / n_value * integrator * path
    if delay > 0.0:
        loop = loop * control.tf(*control.pade(delay, DELAY_ORDER))
    return loop


def margins(loop):
    """Unity-gain crossover (Hz) and phase margin (deg) of an open loop."""
    _, phase_margin, _, crossover = control.margin(loop)
    if not math.isfinite(crossover) or crossover <= 0.0:
        raise ValueError("the open loop has no unity-gain crossover")
    return crossover / (2.0 * math.pi), phase_margin


def closed_loop(loop):
    """(reference, vco): output time per pfd-referred edge time, output phase per VCO phase."""
    return control.feedback(loop, 1), control.feedback(1, loop)


def magnitude(system, frequency):
    response = system(2j * math.pi * np.asarray(frequency, dtype=float))
    return np.abs(response)


def lock_point(params, n_value, band=None, vctrl_min=0.40, vctrl_max=1.30):
    """Band and control voltage at which the VCO runs at N·fref.

    Without a band, the one that puts vctrl nearest vmid is taken. A band
    that cannot reach the channel inside the window is an error."""
    curves = Plant(params, n_value).curves
    target = n_value * params.fref
    candidates = [band] if band is not None else range(len(params.bands))
    choices = []
    for index in candidates:
        vctrl = curves[index].inverse(target, vctrl_min, vctrl_max)
        if abs(curves[index](vctrl) - target) < 1e-6 * target:
            choices.append((index, vctrl))
    if not choices:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz inside {vctrl_min} to {vctrl_max} V")
    return min(choices, key=lambda choice: abs(choice[1] - params.vmid))


@dataclass
class LoopFigures:
    n_value: float
    band: int
    vctrl: float
    icp: float
    kvco: float
    delay: float
    loop: object
    bandwidth_hz: float
    phase_margin_deg: float

    @property
    def bandwidth_mhz(self):
        return self.bandwidth_hz / 1e6


def loop_delay(params, n_value):
    """Delay from the tank's crossing to the fb edge, with the DTC at the mean of the codes the channel uses.

    A fractional channel's codes spread evenly over one VCO period of the DTC's curve,
    and an integer channel runs at code 0."""
    fraction = round((n_value - 18.0) * 2 ** FRACTION_BITS)
    if abs(n_value - round(n_value)) < 1e-9 or fraction % 2 ** FRACTION_BITS == 0:
        return params.divider_delay
    delay = np.asarray(params.dtc_delay, dtype=float)
    period = 1.0 / (n_value * params.fref)
    used = delay[delay <= period]
    return params.divider_delay + float(np.mean(used))


def loop_for(params, n_value, cp_trim, band=None):
    """The linear loop at a channel, with the pump trim that the logic chose.

    The pump's charge gain and the VCO's local gain are both taken at the lock voltage."""
    band, vctrl = lock_point(params, n_value, band)
    icp = params.pump_gain(cp_trim, vctrl)
    kvco = Plant(params, n_value).curves[band].slope(vctrl)
    delay = loop_delay(params, n_value)
    loop = open_loop(icp, kvco, n_value, params.r1, params.c1, params.c2, VcoLoad.from_params(params), delay)
    bandwidth, phase_margin = margins(loop)
    return LoopFigures(n_value, band, vctrl, icp, kvco, delay, loop, bandwidth, phase_margin)


def reference_gain(params, n_value, cp_trim, frequency, band=None):
    """|H| from the pfd-referred edge error to the output's time at frequency."""
    reference, _ = closed_loop(loop_for(params, n_value, cp_trim, band).loop)
    return float(magnitude(reference, frequency))


def modulator(fraction, gain, cycles, integer=False):
    """(s, code) at each edge from a first-order accumulator and the DTC coder.

    This is the reference sequence for open-loop studies of the plant; the
    logic's own modulator is the RTL."""
    accumulator = 0
    sequence = []
    for _ in range(cycles):
        if integer:
            sequence.append((1, 0))
            continue
        total = accumulator + fraction
        code = min((accumulator * gain) >> CODER_SHIFT, 1023)
        sequence.append((total >> FRACTION_BITS, code))
        accumulator = total & ((1 << FRACTION_BITS) - 1)
    return sequence


def gain_correlation(params, fraction, gain, dtc_gain_scale, cycles=4000, settle=1000, band=None):
    """Mean of sign(early) times sign(residue - 32768) on a locked plant.

    The sign flop's trim is put at the pump's lock point, and each early
    decision is paired with the residue whose code it judged (issued two
    edges before it is sampled). A DTC that is too long gives a negative
    mean wherever the loop cannot follow the residue."""
    thresholds = np.asarray(params.sign_flop_threshold)
    trim = int(np.argmin(np.abs(thresholds - params.static_error)))
    decisions, residues = early_decisions(params, fraction, gain, dtc_gain_scale, trim, cycles, settle, band)
    signs = np.sign(residues - 2 ** (FRACTION_BITS - 1))
    return float(np.mean(decisions * signs))


def edge_correlation(params, fraction, gain, dtc_gain_scale, trim, edge_bits=3, cycles=4000, settle=1000,
                     band=None, noise=False):
    """Mean of sign(early) times sign(residue - 32768), and the mean of early,
    over the decisions whose residue lies in the outer 2^-edge_bits of its range
    on either side, next to the accumulator's wrap."""
    decisions, residues = early_decisions(params, fraction, gain, dtc_gain_scale, trim, cycles, settle, band, noise)
    top = residues.astype(int) >> (FRACTION_BITS - edge_bits)
    taken = (top == 0) | (top == 2 ** edge_bits - 1)
    if not np.any(taken):
        raise ValueError(f"no residue of F = {fraction} lies next to the wrap")
    signs = np.sign(residues[taken] - 2 ** (FRACTION_BITS - 1))
    return float(np.mean(decisions[taken] * signs)), float(np.mean(decisions[taken]))


def early_decisions(params, fraction, gain, dtc_gain_scale, trim, cycles, settle, band=None, noise=False):
    """Early decisions (+1 or -1) on a locked plant at a fixed trim and gain word,
    each with the residue whose code it judged."""
    n_value = 18 + fraction / 2 ** FRACTION_BITS
    plant = Plant(params, n_value, noise=noise)
    chosen, _ = plant.start_in_lock(band)
    plant.dtc_gain_scale = dtc_gain_scale
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=chosen, sf_trim=trim)

    residues, early = [], []
    accumulator = 0
    for swallow, code in modulator(fraction, gain, cycles):
        residues.append(accumulator)
        accumulator = (accumulator + fraction) % 2 ** FRACTION_BITS
        early.append(plant.step(dict(ctrl, s=swallow, code=code))["early"])
    # the record of step k+1 judges the code issued with residue k
    decisions = 2 * np.array(early[settle + 1:]) - 1
    return decisions, np.array(residues[settle:-1], dtype=float)


def gain_word(n_value, lsb, fref=100e6):
    """Gain word that makes the DTC span one VCO period."""
    return round(2 ** (CODER_SHIFT - FRACTION_BITS) / (n_value * fref) / lsb)


def plant_step_response(params, n_value, cp_trim, step=50e-12, cycles=10, band=None,
                        fraction=None, gain=None, lead=4):
    """Change of the offset after a reference step, from the plant started in lock.

    The loop runs twice from the same start, with and without the step, and
    the difference of the offsets is returned for the compared edges from the
    one the step first reaches to cycles after it."""
    n_value = float(n_value)
    integer = fraction is None
    if integer and abs(n_value - round(n_value)) > 1e-12:
        raise ValueError("a fractional channel needs its fraction and gain word")
    if integer:
        swallow = int(round(n_value)) - 18
        sequence = [(swallow, 0)] * (lead + cycles + 2)
    else:
        sequence = modulator(fraction, gain, lead + cycles + 2)

    runs = []
    for stepped in (False, True):
        plant = Plant(params, n_value, compare=False)
        chosen, _ = plant.start_in_lock(band)
        ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=chosen, cp_trim=cp_trim, amp=2)
        offsets = []
        for k, (swallow, code) in enumerate(sequence):
            if stepped and k == lead:
                plant.reference_shift_s = step
            offsets.append(plant.step(dict(ctrl, s=swallow, code=code))["offset"])
        runs.append(np.array(offsets))
    # the shift set before step k moves ref edge k+1, compared in step k+1
    difference = runs[1] - runs[0]
    return difference[lead + 1:lead + 2 + cycles]


def discrete_step_response(icp, kvco, n_value, r1, c1, c2, fref, step=50e-12, cycles=10):
    """The same response from the loop sampled at the reference.

    Each compared edge puts a charge icp·offset onto C2, the filter then
    relaxes exactly for one period, and the next offset moves by the VCO's
    phase gained over it."""
    period = 1.0 / fref
    f_vco = n_value * fref
    a = np.array([[-1.0 / (r1 * c2), 1.0 / (r1 * c2)],
                  [1.0 / (r1 * c1), -1.0 / (r1 * c1)]])

    # transition over one period and the integral of vctrl over it
    augmented = np.zeros((4, 4))
    augmented[:2, :2] = a
    augmented[:2, 2:] = np.eye(2)
    exponential = expm(augmented * period)
    transition = exponential[:2, :2]
    integral = exponential[:2, 2:]

    state = np.zeros(2)
    offset = -step
    response = []
    for _ in range(cycles + 1):
        response.append(offset)
        state = state + np.array([icp * offset / c2, 0.0])
        area = integral[0] @ state
        state = transition @ state
        offset = offset - kvco / f_vco * area
    return np.array(response)


def corrected_fraction(response):
    """Share of the first offset that the loop removed by the last entry."""
    return 1.0 - response[-1] / response[0]
